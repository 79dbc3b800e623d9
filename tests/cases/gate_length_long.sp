* Gate length test case: one drawable gate, one long gate, one continued line and one gate without a length

.subckt gate_length_case a b c vdd vss
Nmn_short b a vss vss nmos_rvt l=20n nfin=3 $ drawable
Nmp_long b a vdd vdd pmos_rvt l=40n nfin=3 $ not drawable
Nmn_continued c b vss vss nmos_slvt
+ l=0.02u nfin=2 $ drawable, length on a continuation line
Nmp_bare c b vdd vdd pmos_rvt nfin=2 $ no length given
Rload c vss 1k
.ends gate_length_case
