* bias_startup: VIN ramps up, then EN rises and the bias current settles
.param en0=0 ten=15u
.param iload=0.5m
.include ../netlist/ldo_dual.sp
.include fixture.inc
.include select.inc

* Power-up first, so the disabled state comes from a transient: with both enables low the
* operating point still falls back to a transient one at a few mismatch samples.
Vin vin 0 PWL(0 0 1u 0 11u {vdd})
Ren2 en2 0 1k
XDUT vin 0 vout vref en sel0 sel1 sel2 sel3 en2 vout2 ldo_dual
Ibank bank_sup bank_in DC {iload}

* CHANNEL 2
* Off (EN2 low) at its minimum load. The load follows XDUT, so adding it does not
* reorder the core's mismatch draws.
.include fixture2.inc
Ibank2 bank_sup bank2_in DC 0.2m

* BIAS CURRENT REPLICA
* VBN is inside ldo_dual, so the replica's gate takes the flattened net xdut.vbn.
XMREP rep_d xdut.vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1 ; unit NMOS
Vrep rep_s rep_d 0
Vrepd rep_s 0 1.0

* The step is capped at 15 ns, not at the print step: at 25 ns, or with trtol at 3, the power-up
* ramp stopped with 'timestep too small' at node vref in some mismatch samples.
.options method=gear reltol=1e-4
.csparam tmid = {ten + 5n}
.control
save i(Vrep) v(xdut.vbn)
tran 5n 35u 0 15n uic

* Sentinels stand in for vectors that a failed run leaves undefined.
let final = 0
let vbn_final = 0
let last_out = 0
linearize i(Vrep) v(xdut.vbn)

let irep = i(Vrep)
let npts = length(irep)
let tail = irep[npts-51,npts-1]
let final = mean(tail)
let vbn_final = v(xdut.vbn)[npts-1]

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
