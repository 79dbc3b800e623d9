* PLL core
.subckt pll_core ref en osc_en pfd_en cp_en force_up force_dn icp5 icp4 icp3 icp2 icp1 icp0 band4 band3 band2 band1 band0
+ unit14 unit13 unit12 unit11 unit10 unit9 unit8 unit7 unit6 unit5 unit4 unit3 unit2 unit1 unit0 fine5 fine4 fine3 fine2 fine1 fine0 m2 m1 m0 a1 a0 oe early div clk_out vctl vdd vss
xbias en vbn vcm vdd vss bias
xpfd ref div pfd_en up upb dn dnb vdd vss pfd
xcp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 cp_en force_up force_dn vbn vcm vctl vdd vss cp
xdco vctl band4 band3 band2 band1 band0 unit14 unit13 unit12 unit11 unit10 unit9 unit8 unit7 unit6 unit5 unit4 unit3 unit2 unit1 unit0 fine5 fine4 fine3 fine2 fine1 fine0 osc_en ring vdd vss dco
xbuf ring oe clk_out clk_fb vdd vss outbuf
xdiv clk_fb m2 m1 m0 a1 a0 div vdd vss divider
xbbpd ref div early vdd vss bbpd
.ends pll_core
