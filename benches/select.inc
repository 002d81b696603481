* SELECT LINES
* The lines carry gray(code) xor 1100 at vlogic through 1 kOhm, as the trim logic's
* output cells drive them, so the default code 8 holds every line low.
.param code=8
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8)}
Vsel0 sel0_src 0 {vlogic*abs(bit0 - bit1)}
Vsel1 sel1_src 0 {vlogic*abs(bit1 - bit2)}
Vsel2 sel2_src 0 {vlogic*(1 - abs(bit2 - bit3))}
Vsel3 sel3_src 0 {vlogic*(1 - bit3)}
Rsel0 sel0_src sel0 1k
Rsel1 sel1_src sel1 1k
Rsel2 sel2_src sel2 1k
Rsel3 sel3_src sel3 1k
