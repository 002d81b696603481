* armfast-ldo top level: both outputs and the trim logic
.include ldo_dual.sp

* The logic's gate-level netlist is synthesised from rtl/ldo_trim.sv by make logic.
.include ../build/logic/ldo_trim.sp

.subckt armfast_ldo VIN VSS VOUT VREF EN VDDL RSTN CLK TRIM0 TRIM1 TRIM2 TRIM3 EN2 VOUT2
XOUT VIN VSS VOUT VREF EN sel0 sel1 sel2 sel3 EN2 VOUT2 ldo_dual
XTRIM VDDL VSS CLK RSTN TRIM0 TRIM1 TRIM2 TRIM3 sel0 sel1 sel2 sel3 ldo_trim
.ends armfast_ldo
