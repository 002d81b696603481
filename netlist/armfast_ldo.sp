* armfast-ldo top level: the regulator and its trim logic
.include ldo_regulator.sp

* The logic's gate-level netlist is synthesised from rtl/ldo_trim.sv by make logic.
.include ../build/logic/ldo_trim.sp

.subckt armfast_ldo VIN VSS VOUT VREF EN VDDL RSTN CLK TRIM0 TRIM1 TRIM2 TRIM3
XREG VIN VSS VOUT VREF EN sel0 sel1 sel2 sel3 ldo_regulator
XTRIM VDDL VSS CLK RSTN TRIM0 TRIM1 TRIM2 TRIM3 sel0 sel1 sel2 sel3 ldo_trim
.ends armfast_ldo
