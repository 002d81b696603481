# Trim transient with the logic at transistor level

The trim bench (benches/trim.sp) runs armfast_ldo whole: the extracted core, the schematic divider and tap selector, and the trim logic as the 82 kit standard cells that `make logic` synthesises, from the kit's SPICE netlists. The regulator starts from its operating point with RSTN low, reset ends at 1.2 us, and TRIM asks for +4 at 2.2 us and for -4 at 11.2 us, with CLK at 1 MHz. Its post-processing (armfast/trim.py) takes the output over the last fifth of each clock period as that period's plateau and judges the steps of each write, the number of periods in which the output moved, and how far the output goes beyond the band between successive plateaus.

## Timestep too small at clock edges

With the benches' usual options (Gear, reltol 1e-4) the first runs stopped with 'timestep too small' 1 to 3 ns after a clock edge, at 2.5, 7.5 or 14.5 us depending on the time step. The logic alone, without the regulator, stopped the same way at tt, with the default reltol too, with 1 ns clock edges and with no source resistance on CLK, so the standard cells' lv devices are the cause, not the regulator.

- More iterations a time point (itl4 = 100) alone, a smaller charge tolerance (chgtol = 1e-16) alone, and the Gear order held at 2 alone each still stopped.
- All three together ran to the end at tt, ss_cold and ff_hot, and benches/trim.sp sets them.

## Operating point at ss_cold

At ss_cold the operating point of the whole circuit, and of the logic alone, failed: dynamic and true gmin stepping, source stepping and ngspice's transient operating point all failed. 1 TOhm shunts on every node (rshunt = 1e12), or a pivot tolerance of 1e-20, each let it converge at VOUT 1.7990 V. The bench uses the shunts, as en_trip does, because they draw picoamperes against the microamperes that any bench reads. The quiescent bench, which also holds the logic, uses them too.

## Cost

With the cells present every transient is slower. A start-up run at tt took 35 s without them and 160 s with 20 flip-flops and 40 gates present and held in reset. In one `signoff run signoff/ldo.toml` of this design the trim runs took 518 to 571 s each, and the regulate runs, while they still held the logic, up to 849 s against about 95 s without it. The regulate bench and every other bench that does not exercise the trim therefore drive the select lines from the fixture, low through 1 kOhm as the logic in reset drives them, and only the trim and quiescent benches hold the logic itself.

## Timestep too small at ss_cold with the soft start on VREF

When the soft start's resistor moved to VREF's side of its switch (so that it draws at most 1 uA from VREF), the trim transient at ss_cold stopped at 4.50 us, at a clock edge, with 'timestep too small' at node vref; tt and ff_hot ran to the end (the first clean-clone CI run of the second output). The run's own deck was re-run by hand: with the default abstol and vntol it stopped at 13.5 us at FB; with trtol = 3 instead of the default 7 it ran to the end in 1,287 s, with steps of 8.67 to 9.30 mV and 0.03 mV beyond the plateaus; with the print step at 2 ns instead of 5 ns it also ran to the end, in 1,338 s. benches/trim.sp sets trtol = 3, which shortens the steps that the truncation-error estimate allows and costs time at every corner.
In the clean-clone CI run of commit 0351e4e, with trtol = 3, the trim transient ran to the end at every corner (steps 8.67 to 9.35 mV, at most 0.87 mV beyond the plateaus, at ff_hot); the ss_cold run took 1,347 s, about as long as tt (1,322 s) with eight runs side by side.
