* Dynamically biased shunt-feedback buffer from N1 to the pass gate
.subckt ldo_buffer VIN VSS VBP ENA N1 GATE up_w=216u up_ng=36

* STATIC PULL-UP
* The sense fingers add I_load / 50 into GATE outside this block, so the pull-up grows with the load.
XMU GATE VBP VIN VIN sg13_hv_pmos w={up_w} l=2u ng={up_ng}   ; 12 um units of 2 fingers, 18 units and 90 uA at tt by default

* FOLLOWER
* Own n-well tied to GATE, so no body effect and N1 sits one VSG below the gate.
XMF fd N1 GATE GATE sg13_hv_pmos w=48u l=0.45u ng=8         ; 24 uA at 0.5 mA, gm/ID 12.8 from the tt tables

* SHUNT MIRROR
* K = 3: the output resistance is 1 / (gm_f (1 + K)) = 1 / (gm/ID I_up), about 800 Ohm at 0.5 mA.
XMD fd fd VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1             ; diode, gm/ID 8.4 at 24 uA, fast shunt loop (fT 3.9 GHz)
XMS GATE fd VSS VSS sg13_hv_nmos w=12u l=0.5u ng=3          ; K = 3, same L as the diode

* DISABLE
XMEN GATE ENA VIN VIN sg13_hv_pmos w=4u l=0.45u ng=1        ; holds the pass gate at VIN while ENA is low

* With the follower off the shunt diode carries nothing, and fd was set by leakage alone.
* XMZF holds it at VSS while disabled, from a local inverter of ENA, because the block
* takes ENA only.
XMIP enl ENA VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1          ; minimum inverter, it drives one gate
XMIN enl ENA VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMZF fd enl VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1         ; smallest NMOS of the block, on the fast shunt node

.ends ldo_buffer
