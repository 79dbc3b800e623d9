* PLL core
.subckt pll_core ref en osc_en pfd_en cp_en force_up force_dn icp5 icp4 icp3 icp2 icp1 icp0 band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 m2 m1 m0 a1 a0 oe early div clk_out vctl vdd vss
xbias en vbn vcm vdd vss bias
xpfd ref div pfd_en up upb dn dnb vdd vss pfd
xcp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 cp_en force_up force_dn vbn vcm vctl vdd vss cp
xdco vctl band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 osc_en ring vdd vss dco
xbuf ring oe clk_out clk_fb vdd vss outbuf
xdiv clk_fb m2 m1 m0 a1 a0 div vdd vss divider
xbbpd ref div early vdd vss bbpd
.ends pll_core
