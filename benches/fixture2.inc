* SECOND OUTPUT LOAD
* The same NMOS mirror as the column bank, on VOUT2. The deck feeds bank2_in from bank_sup
* with its own source Ibank2.
XMBANK2_IN bank2_in bank2_in 0 0 sg13_hv_nmos w=100u l=1u ng=10
XMBANK2_OUT bank2_out bank2_in 0 0 sg13_hv_nmos w=100u l=1u ng=10
Vbank2m vout2 bank2_out 0
