* REFERENCE AND ENABLE DRIVES
* The deck sets en0 (EN level before ten) and ten (start of the EN edge);
* VREF comes through the reference's own 10 kOhm.
Vref vref_src 0 {vref}
Rvref vref_src vref 10k
Ven en_src 0 PWL(0 {en0} {ten} {en0} {ten+10n} {vlogic})
Ren en_src en 1k

* COLUMN-BANK LOAD
* An NMOS mirror, so the bank draws nothing while VOUT is near 0 V.
* The deck feeds bank_in from bank_sup with its own source Ibank.
Vbank bank_sup 0 2.8
XMBANK_IN bank_in bank_in 0 0 sg13_hv_nmos w=100u l=1u ng=10
XMBANK_OUT bank_out bank_in 0 0 sg13_hv_nmos w=100u l=1u ng=10
Vbankm vout bank_out 0
