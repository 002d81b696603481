* PMOS pass array with its sense finger
.subckt ldo_pass VIN GATE VOUT ISNS

* PASS FINGERS
* 100 unit fingers of 10 um: 5 mA at VSG 1.07 V with 60 mV to spare at ss, -20 C, VIN 2.5 V.
XMP VOUT GATE VIN VIN sg13_hv_pmos w=1000u l=0.45u ng=100

* SENSE FINGER
* One unit finger, 1:100; its drain is the ISNS port.
XMSNS ISNS GATE VIN VIN sg13_hv_pmos w=10u l=0.45u ng=1
.ends ldo_pass
