* en_trip: DC sweep of EN, ENA crossing VIN/2
.param en0=0 ten=1u
.param iload=0.5m
.include ../netlist/ldo_dual.sp
.include fixture.inc
.include fixture2.inc
.include select.inc

* EN2 stays low, so the sweep starts with both outputs disabled.
Vin vin 0 {vdd}
XDUT vin 0 vout vref en sel0 sel1 sel2 sel3 0 vout2 ldo_dual
Ibank bank_sup bank_in DC {iload}
Ibank2 bank_sup bank2_in DC 0.2m

.options method=gear reltol=1e-4
.control
save v(vin) v(en_src) v(xdut.xreg.xcore.ena)
dc Ven 0 1.5 2m

* Sentinels stand in for vectors that a failed run leaves undefined.
let en_last = 0
let ena_low = 1e99
let ena_high = -1e99
let ena_cross = 1e99

let ena = v(xdut.xreg.xcore.ena)
let npts = length(ena)
let half = v(vin)[0]/2
let ena_low = ena[0]
let ena_high = ena[npts-1]
let en_last = v(en_src)[length(v(en_src))-1]
meas dc ena_cross when v(xdut.xreg.xcore.ena)=$&half cross=1

if en_last lt 1.499
  echo "en_trip: the sweep ended at $&en_last V, no figure"
else
  if (ena_low gt 0.1*half) or (ena_high lt 1.9*half)
    echo "en_trip: ENA missing or not swinging from 0 V to VIN, no figure"
  else
    if ena_cross gt 1e98
      echo "en_trip: ENA does not cross VIN/2, no figure"
    else
      echo "en_trip_v = $&ena_cross"
    end
  end
end
.endc
.end
