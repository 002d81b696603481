* sel_trip: DC sweep of the four select lines together, each receiver's output crossing VIN/2
.param en0={vlogic} ten=1u
.param iload=0.5m
.include ../netlist/ldo_dual.sp
.include fixture.inc
.include fixture2.inc

* EN2 stays low.
Vin vin 0 {vdd}
XDUT vin 0 vout vref en sel0 sel1 sel2 sel3 0 vout2 ldo_dual
Ibank bank_sup bank_in DC {iload}
Ibank2 bank_sup bank2_in DC 0.2m

* SELECT LINES
* One source through each line's own 1 kOhm, so every receiver sees the same level.
Vsel sel_src 0 0
Vlevel level 0 {vlogic}
Rlevel level 0 1meg
Rsel0 sel_src sel0 1k
Rsel1 sel_src sel1 1k
Rsel2 sel_src sel2 1k
Rsel3 sel_src sel3 1k

.options method=gear reltol=1e-4
.control
save v(vin) v(sel_src) v(level) i(Vin) v(xdut.xreg.xmux.buf0) v(xdut.xreg.xmux.buf1) v(xdut.xreg.xmux.buf2) v(xdut.xreg.xmux.buf3)
dc Vsel 0 1.5 2m

* Sentinels stand in for vectors that a failed run leaves undefined.
let sel_last = 0
let half = v(vin)[0]/2
let sel_last = v(sel_src)[length(v(sel_src))-1]
if sel_last lt 1.499
  echo "sel_trip: the sweep ended at $&sel_last V, no figure"
else
  let trip0 = 1e99
  let low0 = v(xdut.xreg.xmux.buf0)[0]
  let high0 = v(xdut.xreg.xmux.buf0)[length(v(sel_src))-1]
  if (low0 gt 0.1*half) or (high0 lt 1.9*half)
    echo "sel_trip: receiver 0 not swinging from 0 V to VIN, no figure"
  else
    meas dc trip0 when v(xdut.xreg.xmux.buf0)=$&half cross=1
    if trip0 gt 1e98
      echo "sel_trip: receiver 0 does not cross VIN/2, no figure"
    else
      echo "sel_trip_v = $&trip0"
    end
  end
  let trip1 = 1e99
  let low1 = v(xdut.xreg.xmux.buf1)[0]
  let high1 = v(xdut.xreg.xmux.buf1)[length(v(sel_src))-1]
  if (low1 gt 0.1*half) or (high1 lt 1.9*half)
    echo "sel_trip: receiver 1 not swinging from 0 V to VIN, no figure"
  else
    meas dc trip1 when v(xdut.xreg.xmux.buf1)=$&half cross=1
    if trip1 gt 1e98
      echo "sel_trip: receiver 1 does not cross VIN/2, no figure"
    else
      echo "sel_trip_v = $&trip1"
    end
  end
  let trip2 = 1e99
  let low2 = v(xdut.xreg.xmux.buf2)[0]
  let high2 = v(xdut.xreg.xmux.buf2)[length(v(sel_src))-1]
  if (low2 gt 0.1*half) or (high2 lt 1.9*half)
    echo "sel_trip: receiver 2 not swinging from 0 V to VIN, no figure"
  else
    meas dc trip2 when v(xdut.xreg.xmux.buf2)=$&half cross=1
    if trip2 gt 1e98
      echo "sel_trip: receiver 2 does not cross VIN/2, no figure"
    else
      echo "sel_trip_v = $&trip2"
    end
  end
  let trip3 = 1e99
  let low3 = v(xdut.xreg.xmux.buf3)[0]
  let high3 = v(xdut.xreg.xmux.buf3)[length(v(sel_src))-1]
  if (low3 gt 0.1*half) or (high3 lt 1.9*half)
    echo "sel_trip: receiver 3 not swinging from 0 V to VIN, no figure"
  else
    meas dc trip3 when v(xdut.xreg.xmux.buf3)=$&half cross=1
    if trip3 gt 1e98
      echo "sel_trip: receiver 3 does not cross VIN/2, no figure"
    else
      echo "sel_trip_v = $&trip3"
    end
  end
end

* SUPPLY CURRENT OF THE HIGH LINES
* All four lines high is code 2, so the divider's own change is in the figure too.
let vl = v(level)[0]
let iin_high = 0
meas dc iin_high find i(Vin) when v(sel_src)=$&vl cross=1
let added_ua = (i(Vin)[0] - iin_high)*1e6
echo "lines_high_ua = $&added_ua"
.endc
.end
