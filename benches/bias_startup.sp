* bias_startup: EN rises, the bias current settles
.param en0=0 ten=15u
.param iload=0.5m
.include ../netlist/ldo_regulator.sp
.include fixture.inc
.include select.inc

* Power-up first, so the disabled state comes from a transient and not from an
* operating point, which at some mismatch samples does not converge with EN low.
Vin vin 0 PWL(0 0 1u 0 11u {vdd})
XDUT vin 0 vout vref en sel0 sel1 sel2 sel3 0 vbn ena2 enb2 ldo_regulator
Ibank bank_sup bank_in DC {iload}

* BIAS CURRENT REPLICA
* VBN is a port of the regulator, so the replica sits on the bench's own net.
XMREP rep_d vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1 ; unit NMOS
Vrep rep_s rep_d 0
Vrepd rep_s 0 1.0

.options method=gear reltol=1e-4
.csparam tmid = {ten + 5n}
.control
save i(Vrep) v(vbn)
tran 5n 35u uic

* Sentinels stand in for vectors that a failed run leaves undefined.
let final = 0
let vbn_final = 0
let last_out = 0
linearize i(Vrep) v(vbn)

let irep = i(Vrep)
let npts = length(irep)
let tail = irep[npts-51,npts-1]
let final = mean(tail)
let vbn_final = v(vbn)[npts-1]

* A replica gate on an unknown node floats near 0 V and carries almost nothing.
if (final lt 1u) or (vbn_final lt 0.4)
  echo "bias_startup: no bias current at the replica (vbn $&vbn_final V), no figure"
else
  let outside = abs(irep - final) gt 0.05*final
  let last_out = vecmax(outside*time)
  if last_out lt tmid
    echo "bias_startup: current never left its final band after EN, no figure"
  else
    let settle_us = (last_out - tmid)*1e6
    echo "settle_us = $&settle_us"
    let final_ua = final*1e6
    echo "bias_startup: final replica current $&final_ua uA"
  end
end
.endc
.end
