* PMOS pass array with its sense fingers
.subckt ldo_pass VIN GATE VOUT ISNS pass_w=1000u pass_ng=100 sense_w=10u

* PASS FINGERS
* 100 unit fingers of 10 um carry 5.8 mA at VSG 1.07 V at ss, -20 C, VIN 2.5 V, so 5 mA
* leaves N1 its headroom there. At tt the tables give gm/ID 12.8 at 0.5 mA and 5.1 at 5 mA.
XMP VOUT GATE VIN VIN sg13_hv_pmos w={pass_w} l=0.45u ng={pass_ng}

* SENSE FINGERS
* Two unit fingers, 1:50, drawn symmetric about the array's centre so a linear
* gradient cancels; their drains join at the ISNS port.
XMSNS1 ISNS GATE VIN VIN sg13_hv_pmos w={sense_w} l=0.45u ng=1
XMSNS2 ISNS GATE VIN VIN sg13_hv_pmos w={sense_w} l=0.45u ng=1

* DUMMIES
* Two unit fingers at each end, every terminal on VIN.
XMDL VIN VIN VIN VIN sg13_hv_pmos w=20u l=0.45u ng=2
XMDR VIN VIN VIN VIN sg13_hv_pmos w=20u l=0.45u ng=2
.ends ldo_pass
