# ldo_bias design failures

## Operating point with EN low at ss_cold

The DC operating point with EN low did not converge at ss, -20 C and VIN 3.0 V under mismatch, so the en_trip sweep stopped before its first point in 4 of 10 seeds. Every device of the start-up pull-up stack was then switched by ENB. With EN low all eight were off, and the seven nodes between them were set only by leakage, which at -20 C is far below the solver's gmin. Now only the bottom device is switched and the other seven have their gates on VSS, so the stack nodes sit at VIN while the block is disabled. After the change, all 60 mismatch runs of en_trip (10 seeds at each corner and VIN) and all 30 of bias_startup (10 seeds at each corner) converged. Those runs were plain ngspice runs of the schematic, with the real ldo_bias inside a stand-in core made of a resistor load, outside the sign-off tool. In the whole regulator the same operating point needed more, as the design note "Operating point with EN low in the whole regulator" describes.
