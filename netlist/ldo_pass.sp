* PMOS pass array with its sense finger
.subckt ldo_pass VIN GATE VOUT ISNS

* PASS FINGERS
* 100 unit fingers of 10 um carry 5.8 mA at VSG 1.07 V at ss, -20 C, VIN 2.5 V, so 5 mA
* leaves N1 its headroom there. At tt the tables give gm/ID 12.8 at 0.5 mA and 5.1 at 5 mA.
XMP VOUT GATE VIN VIN sg13_hv_pmos w=1000u l=0.45u ng=100

* SENSE FINGER
* One unit finger, 1:100; its drain is the ISNS port.
XMSNS ISNS GATE VIN VIN sg13_hv_pmos w=10u l=0.45u ng=1
.ends ldo_pass
