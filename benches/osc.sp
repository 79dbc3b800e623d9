DCO band edges, fine carries and gain at the vctl rest point
.include ../circuits/dco.sp

.options method=trap

* supply and control voltage
Vsup vdd 0 {vdd}
Vgnd vss 0 0
Vdco vdd_dco vdd 0
Vrest rest vss pwl(0 {vdd-0.35} {e5} {vdd-0.35} {e5+15p} {vdd-0.35-10m} {e6} {vdd-0.35-10m} {e6+15p} {vdd-0.35+10m} {e7} {vdd-0.35+10m} {e7+15p} {vdd-0.35} {e24} {vdd-0.35} {e24+15p} {vdd-0.35-10m} {e25} {vdd-0.35-10m} {e25+15p} {vdd-0.35+10m} {e26} {vdd-0.35+10m} {e26+15p} {vdd-0.35} {e45} {vdd-0.35} {e45+15p} {vdd-0.35-10m} {e46} {vdd-0.35-10m} {e46+15p} {vdd-0.35+10m} {e47} {vdd-0.35+10m} {e47+15p} {vdd-0.35})
Rctl rest vctl 10k

* enable after 20 ps
Ven en_src vss pwl(0 0 20p 0 35p {vdd})
Ren en_src en 1k

* code steps, in order
*   step  band  fine  vctl offset (mV)  measured cycles
*      1     0     0                  0               10
*      2     0   255                  0               16
*      3     0   256                  0               16
*      4     0   511                  0               16
*      5     0   512                  0               16
*      6     0   512                -10               10
*      7     0   512                 10               10
*      8     0  1023                  0               10
*      9     1     0                  0               10
*     10     1  1023                  0               10
*     11     2     0                  0               10
*     12     2  1023                  0               10
*     13     3     0                  0               10
*     14     3  1023                  0               10
*     15     4     0                  0               10
*     16     4  1023                  0               10
*     17     5     0                  0               10
*     18     5  1023                  0               10
*     19     6     0                  0               10
*     20     6  1023                  0               10
*     21     7     0                  0               10
*     22     7  1023                  0               10
*     23     8     0                  0               10
*     24     8  1023                  0               10
*     25     8   512                -10               10
*     26     8   512                 10               10
*     27     9     0                  0               10
*     28     9  1023                  0               10
*     29    10     0                  0               10
*     30    10  1023                  0               10
*     31    11     0                  0               10
*     32    11  1023                  0               10
*     33    12     0                  0               10
*     34    12  1023                  0               10
*     35    13     0                  0               10
*     36    13  1023                  0               10
*     37    14     0                  0               10
*     38    14  1023                  0               10
*     39    15     0                  0               10
*     40    15    15                  0               40
*     41    15    16                  0               40
*     42    15   255                  0               40
*     43    15   256                  0               40
*     44    15   511                  0               40
*     45    15   512                  0               40
*     46    15   512                -10               10
*     47    15   512                 10               10
*     48    15  1022                  0               40
*     49    15  1023                  0               40
* The ends of the steps are set by the control block.
.param e1=1n e2=2n e3=3n e4=4n e5=5n e6=6n e7=7n e8=8n e9=9n e10=10n e11=11n e12=12n e13=13n e14=14n e15=15n e16=16n e17=17n e18=18n e19=19n e20=20n e21=21n e22=22n e23=23n e24=24n e25=25n e26=26n e27=27n e28=28n e29=29n e30=30n e31=31n e32=32n e33=33n e34=34n e35=35n e36=36n e37=37n e38=38n e39=39n e40=40n e41=41n e42=42n e43=43n e44=44n e45=45n e46=46n e47=47n e48=48n e49=49n
Vband3 band3_src vss pwl(0 0 {e22} 0 {e22+15p} {vdd})
Rband3 band3_src band3 1k
Vband2 band2_src vss pwl(0 0 {e14} 0 {e14+15p} {vdd} {e22} {vdd} {e22+15p} 0 {e32} 0 {e32+15p} {vdd})
Rband2 band2_src band2 1k
Vband1 band1_src vss pwl(0 0 {e10} 0 {e10+15p} {vdd} {e14} {vdd} {e14+15p} 0 {e18} 0 {e18+15p} {vdd} {e22} {vdd} {e22+15p} 0 {e28} 0 {e28+15p} {vdd} {e32} {vdd} {e32+15p} 0 {e36} 0 {e36+15p} {vdd})
Rband1 band1_src band1 1k
Vband0 band0_src vss pwl(0 0 {e8} 0 {e8+15p} {vdd} {e10} {vdd} {e10+15p} 0 {e12} 0 {e12+15p} {vdd} {e14} {vdd} {e14+15p} 0 {e16} 0 {e16+15p} {vdd} {e18} {vdd} {e18+15p} 0 {e20} 0 {e20+15p} {vdd} {e22} {vdd} {e22+15p} 0 {e26} 0 {e26+15p} {vdd} {e28} {vdd} {e28+15p} 0 {e30} 0 {e30+15p} {vdd} {e32} {vdd} {e32+15p} 0 {e34} 0 {e34+15p} {vdd} {e36} {vdd} {e36+15p} 0 {e38} 0 {e38+15p} {vdd})
Rband0 band0_src band0 1k
Vfine9 fine9_src vss pwl(0 0 {e4} 0 {e4+15p} {vdd} {e8} {vdd} {e8+15p} 0 {e9} 0 {e9+15p} {vdd} {e10} {vdd} {e10+15p} 0 {e11} 0 {e11+15p} {vdd} {e12} {vdd} {e12+15p} 0 {e13} 0 {e13+15p} {vdd} {e14} {vdd} {e14+15p} 0 {e15} 0 {e15+15p} {vdd} {e16} {vdd} {e16+15p} 0 {e17} 0 {e17+15p} {vdd} {e18} {vdd} {e18+15p} 0 {e19} 0 {e19+15p} {vdd} {e20} {vdd} {e20+15p} 0 {e21} 0 {e21+15p} {vdd} {e22} {vdd} {e22+15p} 0 {e23} 0 {e23+15p} {vdd} {e26} {vdd} {e26+15p} 0 {e27} 0 {e27+15p} {vdd} {e28} {vdd} {e28+15p} 0 {e29} 0 {e29+15p} {vdd} {e30} {vdd} {e30+15p} 0 {e31} 0 {e31+15p} {vdd} {e32} {vdd} {e32+15p} 0 {e33} 0 {e33+15p} {vdd} {e34} {vdd} {e34+15p} 0 {e35} 0 {e35+15p} {vdd} {e36} {vdd} {e36+15p} 0 {e37} 0 {e37+15p} {vdd} {e38} {vdd} {e38+15p} 0 {e44} 0 {e44+15p} {vdd})
Rfine9 fine9_src fine9 1k
Vfine8 fine8_src vss pwl(0 0 {e2} 0 {e2+15p} {vdd} {e4} {vdd} {e4+15p} 0 {e7} 0 {e7+15p} {vdd} {e8} {vdd} {e8+15p} 0 {e9} 0 {e9+15p} {vdd} {e10} {vdd} {e10+15p} 0 {e11} 0 {e11+15p} {vdd} {e12} {vdd} {e12+15p} 0 {e13} 0 {e13+15p} {vdd} {e14} {vdd} {e14+15p} 0 {e15} 0 {e15+15p} {vdd} {e16} {vdd} {e16+15p} 0 {e17} 0 {e17+15p} {vdd} {e18} {vdd} {e18+15p} 0 {e19} 0 {e19+15p} {vdd} {e20} {vdd} {e20+15p} 0 {e21} 0 {e21+15p} {vdd} {e22} {vdd} {e22+15p} 0 {e23} 0 {e23+15p} {vdd} {e24} {vdd} {e24+15p} 0 {e27} 0 {e27+15p} {vdd} {e28} {vdd} {e28+15p} 0 {e29} 0 {e29+15p} {vdd} {e30} {vdd} {e30+15p} 0 {e31} 0 {e31+15p} {vdd} {e32} {vdd} {e32+15p} 0 {e33} 0 {e33+15p} {vdd} {e34} {vdd} {e34+15p} 0 {e35} 0 {e35+15p} {vdd} {e36} {vdd} {e36+15p} 0 {e37} 0 {e37+15p} {vdd} {e38} {vdd} {e38+15p} 0 {e42} 0 {e42+15p} {vdd} {e44} {vdd} {e44+15p} 0 {e47} 0 {e47+15p} {vdd})
Rfine8 fine8_src fine8 1k
Vfine7 fine7_src vss pwl(0 0 {e1} 0 {e1+15p} {vdd} {e2} {vdd} {e2+15p} 0 {e3} 0 {e3+15p} {vdd} {e4} {vdd} {e4+15p} 0 {e7} 0 {e7+15p} {vdd} {e8} {vdd} {e8+15p} 0 {e9} 0 {e9+15p} {vdd} {e10} {vdd} {e10+15p} 0 {e11} 0 {e11+15p} {vdd} {e12} {vdd} {e12+15p} 0 {e13} 0 {e13+15p} {vdd} {e14} {vdd} {e14+15p} 0 {e15} 0 {e15+15p} {vdd} {e16} {vdd} {e16+15p} 0 {e17} 0 {e17+15p} {vdd} {e18} {vdd} {e18+15p} 0 {e19} 0 {e19+15p} {vdd} {e20} {vdd} {e20+15p} 0 {e21} 0 {e21+15p} {vdd} {e22} {vdd} {e22+15p} 0 {e23} 0 {e23+15p} {vdd} {e24} {vdd} {e24+15p} 0 {e27} 0 {e27+15p} {vdd} {e28} {vdd} {e28+15p} 0 {e29} 0 {e29+15p} {vdd} {e30} {vdd} {e30+15p} 0 {e31} 0 {e31+15p} {vdd} {e32} {vdd} {e32+15p} 0 {e33} 0 {e33+15p} {vdd} {e34} {vdd} {e34+15p} 0 {e35} 0 {e35+15p} {vdd} {e36} {vdd} {e36+15p} 0 {e37} 0 {e37+15p} {vdd} {e38} {vdd} {e38+15p} 0 {e41} 0 {e41+15p} {vdd} {e42} {vdd} {e42+15p} 0 {e43} 0 {e43+15p} {vdd} {e44} {vdd} {e44+15p} 0 {e47} 0 {e47+15p} {vdd})
Rfine7 fine7_src fine7 1k
Vfine6 fine6_src vss pwl(0 0 {e1} 0 {e1+15p} {vdd} {e2} {vdd} {e2+15p} 0 {e3} 0 {e3+15p} {vdd} {e4} {vdd} {e4+15p} 0 {e7} 0 {e7+15p} {vdd} {e8} {vdd} {e8+15p} 0 {e9} 0 {e9+15p} {vdd} {e10} {vdd} {e10+15p} 0 {e11} 0 {e11+15p} {vdd} {e12} {vdd} {e12+15p} 0 {e13} 0 {e13+15p} {vdd} {e14} {vdd} {e14+15p} 0 {e15} 0 {e15+15p} {vdd} {e16} {vdd} {e16+15p} 0 {e17} 0 {e17+15p} {vdd} {e18} {vdd} {e18+15p} 0 {e19} 0 {e19+15p} {vdd} {e20} {vdd} {e20+15p} 0 {e21} 0 {e21+15p} {vdd} {e22} {vdd} {e22+15p} 0 {e23} 0 {e23+15p} {vdd} {e24} {vdd} {e24+15p} 0 {e27} 0 {e27+15p} {vdd} {e28} {vdd} {e28+15p} 0 {e29} 0 {e29+15p} {vdd} {e30} {vdd} {e30+15p} 0 {e31} 0 {e31+15p} {vdd} {e32} {vdd} {e32+15p} 0 {e33} 0 {e33+15p} {vdd} {e34} {vdd} {e34+15p} 0 {e35} 0 {e35+15p} {vdd} {e36} {vdd} {e36+15p} 0 {e37} 0 {e37+15p} {vdd} {e38} {vdd} {e38+15p} 0 {e41} 0 {e41+15p} {vdd} {e42} {vdd} {e42+15p} 0 {e43} 0 {e43+15p} {vdd} {e44} {vdd} {e44+15p} 0 {e47} 0 {e47+15p} {vdd})
Rfine6 fine6_src fine6 1k
Vfine5 fine5_src vss pwl(0 0 {e1} 0 {e1+15p} {vdd} {e2} {vdd} {e2+15p} 0 {e3} 0 {e3+15p} {vdd} {e4} {vdd} {e4+15p} 0 {e7} 0 {e7+15p} {vdd} {e8} {vdd} {e8+15p} 0 {e9} 0 {e9+15p} {vdd} {e10} {vdd} {e10+15p} 0 {e11} 0 {e11+15p} {vdd} {e12} {vdd} {e12+15p} 0 {e13} 0 {e13+15p} {vdd} {e14} {vdd} {e14+15p} 0 {e15} 0 {e15+15p} {vdd} {e16} {vdd} {e16+15p} 0 {e17} 0 {e17+15p} {vdd} {e18} {vdd} {e18+15p} 0 {e19} 0 {e19+15p} {vdd} {e20} {vdd} {e20+15p} 0 {e21} 0 {e21+15p} {vdd} {e22} {vdd} {e22+15p} 0 {e23} 0 {e23+15p} {vdd} {e24} {vdd} {e24+15p} 0 {e27} 0 {e27+15p} {vdd} {e28} {vdd} {e28+15p} 0 {e29} 0 {e29+15p} {vdd} {e30} {vdd} {e30+15p} 0 {e31} 0 {e31+15p} {vdd} {e32} {vdd} {e32+15p} 0 {e33} 0 {e33+15p} {vdd} {e34} {vdd} {e34+15p} 0 {e35} 0 {e35+15p} {vdd} {e36} {vdd} {e36+15p} 0 {e37} 0 {e37+15p} {vdd} {e38} {vdd} {e38+15p} 0 {e41} 0 {e41+15p} {vdd} {e42} {vdd} {e42+15p} 0 {e43} 0 {e43+15p} {vdd} {e44} {vdd} {e44+15p} 0 {e47} 0 {e47+15p} {vdd})
Rfine5 fine5_src fine5 1k
Vfine4 fine4_src vss pwl(0 0 {e1} 0 {e1+15p} {vdd} {e2} {vdd} {e2+15p} 0 {e3} 0 {e3+15p} {vdd} {e4} {vdd} {e4+15p} 0 {e7} 0 {e7+15p} {vdd} {e8} {vdd} {e8+15p} 0 {e9} 0 {e9+15p} {vdd} {e10} {vdd} {e10+15p} 0 {e11} 0 {e11+15p} {vdd} {e12} {vdd} {e12+15p} 0 {e13} 0 {e13+15p} {vdd} {e14} {vdd} {e14+15p} 0 {e15} 0 {e15+15p} {vdd} {e16} {vdd} {e16+15p} 0 {e17} 0 {e17+15p} {vdd} {e18} {vdd} {e18+15p} 0 {e19} 0 {e19+15p} {vdd} {e20} {vdd} {e20+15p} 0 {e21} 0 {e21+15p} {vdd} {e22} {vdd} {e22+15p} 0 {e23} 0 {e23+15p} {vdd} {e24} {vdd} {e24+15p} 0 {e27} 0 {e27+15p} {vdd} {e28} {vdd} {e28+15p} 0 {e29} 0 {e29+15p} {vdd} {e30} {vdd} {e30+15p} 0 {e31} 0 {e31+15p} {vdd} {e32} {vdd} {e32+15p} 0 {e33} 0 {e33+15p} {vdd} {e34} {vdd} {e34+15p} 0 {e35} 0 {e35+15p} {vdd} {e36} {vdd} {e36+15p} 0 {e37} 0 {e37+15p} {vdd} {e38} {vdd} {e38+15p} 0 {e40} 0 {e40+15p} {vdd} {e42} {vdd} {e42+15p} 0 {e43} 0 {e43+15p} {vdd} {e44} {vdd} {e44+15p} 0 {e47} 0 {e47+15p} {vdd})
Rfine4 fine4_src fine4 1k
Vfine3 fine3_src vss pwl(0 0 {e1} 0 {e1+15p} {vdd} {e2} {vdd} {e2+15p} 0 {e3} 0 {e3+15p} {vdd} {e4} {vdd} {e4+15p} 0 {e7} 0 {e7+15p} {vdd} {e8} {vdd} {e8+15p} 0 {e9} 0 {e9+15p} {vdd} {e10} {vdd} {e10+15p} 0 {e11} 0 {e11+15p} {vdd} {e12} {vdd} {e12+15p} 0 {e13} 0 {e13+15p} {vdd} {e14} {vdd} {e14+15p} 0 {e15} 0 {e15+15p} {vdd} {e16} {vdd} {e16+15p} 0 {e17} 0 {e17+15p} {vdd} {e18} {vdd} {e18+15p} 0 {e19} 0 {e19+15p} {vdd} {e20} {vdd} {e20+15p} 0 {e21} 0 {e21+15p} {vdd} {e22} {vdd} {e22+15p} 0 {e23} 0 {e23+15p} {vdd} {e24} {vdd} {e24+15p} 0 {e27} 0 {e27+15p} {vdd} {e28} {vdd} {e28+15p} 0 {e29} 0 {e29+15p} {vdd} {e30} {vdd} {e30+15p} 0 {e31} 0 {e31+15p} {vdd} {e32} {vdd} {e32+15p} 0 {e33} 0 {e33+15p} {vdd} {e34} {vdd} {e34+15p} 0 {e35} 0 {e35+15p} {vdd} {e36} {vdd} {e36+15p} 0 {e37} 0 {e37+15p} {vdd} {e38} {vdd} {e38+15p} 0 {e39} 0 {e39+15p} {vdd} {e40} {vdd} {e40+15p} 0 {e41} 0 {e41+15p} {vdd} {e42} {vdd} {e42+15p} 0 {e43} 0 {e43+15p} {vdd} {e44} {vdd} {e44+15p} 0 {e47} 0 {e47+15p} {vdd})
Rfine3 fine3_src fine3 1k
Vfine2 fine2_src vss pwl(0 0 {e1} 0 {e1+15p} {vdd} {e2} {vdd} {e2+15p} 0 {e3} 0 {e3+15p} {vdd} {e4} {vdd} {e4+15p} 0 {e7} 0 {e7+15p} {vdd} {e8} {vdd} {e8+15p} 0 {e9} 0 {e9+15p} {vdd} {e10} {vdd} {e10+15p} 0 {e11} 0 {e11+15p} {vdd} {e12} {vdd} {e12+15p} 0 {e13} 0 {e13+15p} {vdd} {e14} {vdd} {e14+15p} 0 {e15} 0 {e15+15p} {vdd} {e16} {vdd} {e16+15p} 0 {e17} 0 {e17+15p} {vdd} {e18} {vdd} {e18+15p} 0 {e19} 0 {e19+15p} {vdd} {e20} {vdd} {e20+15p} 0 {e21} 0 {e21+15p} {vdd} {e22} {vdd} {e22+15p} 0 {e23} 0 {e23+15p} {vdd} {e24} {vdd} {e24+15p} 0 {e27} 0 {e27+15p} {vdd} {e28} {vdd} {e28+15p} 0 {e29} 0 {e29+15p} {vdd} {e30} {vdd} {e30+15p} 0 {e31} 0 {e31+15p} {vdd} {e32} {vdd} {e32+15p} 0 {e33} 0 {e33+15p} {vdd} {e34} {vdd} {e34+15p} 0 {e35} 0 {e35+15p} {vdd} {e36} {vdd} {e36+15p} 0 {e37} 0 {e37+15p} {vdd} {e38} {vdd} {e38+15p} 0 {e39} 0 {e39+15p} {vdd} {e40} {vdd} {e40+15p} 0 {e41} 0 {e41+15p} {vdd} {e42} {vdd} {e42+15p} 0 {e43} 0 {e43+15p} {vdd} {e44} {vdd} {e44+15p} 0 {e47} 0 {e47+15p} {vdd})
Rfine2 fine2_src fine2 1k
Vfine1 fine1_src vss pwl(0 0 {e1} 0 {e1+15p} {vdd} {e2} {vdd} {e2+15p} 0 {e3} 0 {e3+15p} {vdd} {e4} {vdd} {e4+15p} 0 {e7} 0 {e7+15p} {vdd} {e8} {vdd} {e8+15p} 0 {e9} 0 {e9+15p} {vdd} {e10} {vdd} {e10+15p} 0 {e11} 0 {e11+15p} {vdd} {e12} {vdd} {e12+15p} 0 {e13} 0 {e13+15p} {vdd} {e14} {vdd} {e14+15p} 0 {e15} 0 {e15+15p} {vdd} {e16} {vdd} {e16+15p} 0 {e17} 0 {e17+15p} {vdd} {e18} {vdd} {e18+15p} 0 {e19} 0 {e19+15p} {vdd} {e20} {vdd} {e20+15p} 0 {e21} 0 {e21+15p} {vdd} {e22} {vdd} {e22+15p} 0 {e23} 0 {e23+15p} {vdd} {e24} {vdd} {e24+15p} 0 {e27} 0 {e27+15p} {vdd} {e28} {vdd} {e28+15p} 0 {e29} 0 {e29+15p} {vdd} {e30} {vdd} {e30+15p} 0 {e31} 0 {e31+15p} {vdd} {e32} {vdd} {e32+15p} 0 {e33} 0 {e33+15p} {vdd} {e34} {vdd} {e34+15p} 0 {e35} 0 {e35+15p} {vdd} {e36} {vdd} {e36+15p} 0 {e37} 0 {e37+15p} {vdd} {e38} {vdd} {e38+15p} 0 {e39} 0 {e39+15p} {vdd} {e40} {vdd} {e40+15p} 0 {e41} 0 {e41+15p} {vdd} {e42} {vdd} {e42+15p} 0 {e43} 0 {e43+15p} {vdd} {e44} {vdd} {e44+15p} 0 {e47} 0 {e47+15p} {vdd})
Rfine1 fine1_src fine1 1k
Vfine0 fine0_src vss pwl(0 0 {e1} 0 {e1+15p} {vdd} {e2} {vdd} {e2+15p} 0 {e3} 0 {e3+15p} {vdd} {e4} {vdd} {e4+15p} 0 {e7} 0 {e7+15p} {vdd} {e8} {vdd} {e8+15p} 0 {e9} 0 {e9+15p} {vdd} {e10} {vdd} {e10+15p} 0 {e11} 0 {e11+15p} {vdd} {e12} {vdd} {e12+15p} 0 {e13} 0 {e13+15p} {vdd} {e14} {vdd} {e14+15p} 0 {e15} 0 {e15+15p} {vdd} {e16} {vdd} {e16+15p} 0 {e17} 0 {e17+15p} {vdd} {e18} {vdd} {e18+15p} 0 {e19} 0 {e19+15p} {vdd} {e20} {vdd} {e20+15p} 0 {e21} 0 {e21+15p} {vdd} {e22} {vdd} {e22+15p} 0 {e23} 0 {e23+15p} {vdd} {e24} {vdd} {e24+15p} 0 {e27} 0 {e27+15p} {vdd} {e28} {vdd} {e28+15p} 0 {e29} 0 {e29+15p} {vdd} {e30} {vdd} {e30+15p} 0 {e31} 0 {e31+15p} {vdd} {e32} {vdd} {e32+15p} 0 {e33} 0 {e33+15p} {vdd} {e34} {vdd} {e34+15p} 0 {e35} 0 {e35+15p} {vdd} {e36} {vdd} {e36+15p} 0 {e37} 0 {e37+15p} {vdd} {e38} {vdd} {e38+15p} 0 {e39} 0 {e39+15p} {vdd} {e40} {vdd} {e40+15p} 0 {e41} 0 {e41+15p} {vdd} {e42} {vdd} {e42+15p} 0 {e43} 0 {e43+15p} {vdd} {e44} {vdd} {e44+15p} 0 {e48} 0 {e48+15p} {vdd})
Rfine0 fine0_src fine0 1k

Xdco vctl band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 en out vdd_dco vss dco

* load of the clock buffer's first stage
Nload1p load1 out vdd vdd pmos_rvt l=20n nfin=3
Nload1n load1 out vss vss nmos_rvt l=20n nfin=3
Nload2p load2 out vdd vdd pmos_rvt l=20n nfin=6
Nload2n load2 out vss vss nmos_rvt l=20n nfin=6
Cw_load1 load1 vss {0.15f*wire}
Cw_load2 load2 vss {0.15f*wire}

.control
* expected period at tt (ps) and measured cycles of every step
compose period values 449 433 433 415 415 411 419 377 433 362 416 345 399 330 380 311 363 296 344 279 328 263 305 243 274 279 288 227 268 210 250 194 228 175 209 158 186 140 165 164 164 155 155 145 145 144 147 123 123
compose count values 10 16 16 16 16 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 40 40 40 40 40 40 10 10 40 40
let steps = 49
let settle = 5

* schedule at tt, first step longer for the start
let start = vector(steps)*0
let finish = vector(steps)*0
let t = 0
let i = 0
while i < steps
  let start[i] = t
  let extra = 2
  if i = 0
    let extra = 8
  end
  let t = t + 1.06e-12*period[i]*(settle + count[i] + extra)
  let finish[i] = t
  let i = i + 1
end

* run the first step alone to scale the schedule to this corner, then run them all
set stretch = 1
let pass = 0
while pass < 2
  let i = 0
  while i < steps
    let k = i + 1
    let t = finish[i]*$stretch
    alterparam e$&k = $&t
    let i = i + 1
  end
  reset
  if pass = 0
    let tstop = finish[0]
  else
    let tstop = finish[steps-1]*$stretch
  end
  tran 1p $&tstop 0 1p
  if pass = 0
    let window = time ge 0.5*tstop
    let high = vecmax(v(out)*window)
    let low = vecmin(v(out) + 10*(1-window))
    let threshold = (high + low)/2
    let td = 0.5*tstop
    let first = -1
    let last = -1
    meas tran first when v(out)=$&threshold rise=1 td=$&td
    meas tran last when v(out)=$&threshold rise=5 td=$&td
    let stretch = (last - first)/4/(1e-12*period[0])

* Never shrink the schedule. At ff the top band gains less speed than band 0, so a shrunk
* schedule runs the top-band windows past their steps.
    if stretch < 1
      let stretch = 1
    end

    set stretch = "$&stretch"
    set threshold = "$&threshold"
    echo "schedule stretched by $stretch, threshold $threshold V"
  end
  let pass = pass + 1
end

* average frequency and supply power of every step
let freq = vector(steps)*0
let power = vector(steps)*0
let bad = 0
let i = 0
while i < steps
  let td = (start[i] + settle*1e-12*period[i])*$stretch
  let n = count[i] + 1
  let first = -1
  let last = -1
  meas tran first when v(out)=$threshold rise=1 td=$&td
  meas tran last when v(out)=$threshold rise=$&n td=$&td
  let end = finish[i]*$stretch
  if first < 0 or last < 0 or last > end - 2e-12
    echo "step $&i does not fit its window"
    let bad = bad + 1
  end
  let freq[i] = count[i]/(last - first)
  meas tran current avg i(Vdco) from=$&first to=$&last
  let power[i] = -current*vdd_dco[0]
  let i = i + 1
end

* frequency of every step
let x = freq[0]/1e9
echo "f_band0_fine0_ghz = $&x"
let x = freq[1]/1e9
echo "f_band0_fine255_ghz = $&x"
let x = freq[2]/1e9
echo "f_band0_fine256_ghz = $&x"
let x = freq[3]/1e9
echo "f_band0_fine511_ghz = $&x"
let x = freq[4]/1e9
echo "f_band0_fine512_ghz = $&x"
let x = freq[5]/1e9
echo "f_band0_fine512_vctl_minus10mv_ghz = $&x"
let x = freq[6]/1e9
echo "f_band0_fine512_vctl_plus10mv_ghz = $&x"
let x = freq[7]/1e9
echo "f_band0_fine1023_ghz = $&x"
let x = freq[8]/1e9
echo "f_band1_fine0_ghz = $&x"
let x = freq[9]/1e9
echo "f_band1_fine1023_ghz = $&x"
let x = freq[10]/1e9
echo "f_band2_fine0_ghz = $&x"
let x = freq[11]/1e9
echo "f_band2_fine1023_ghz = $&x"
let x = freq[12]/1e9
echo "f_band3_fine0_ghz = $&x"
let x = freq[13]/1e9
echo "f_band3_fine1023_ghz = $&x"
let x = freq[14]/1e9
echo "f_band4_fine0_ghz = $&x"
let x = freq[15]/1e9
echo "f_band4_fine1023_ghz = $&x"
let x = freq[16]/1e9
echo "f_band5_fine0_ghz = $&x"
let x = freq[17]/1e9
echo "f_band5_fine1023_ghz = $&x"
let x = freq[18]/1e9
echo "f_band6_fine0_ghz = $&x"
let x = freq[19]/1e9
echo "f_band6_fine1023_ghz = $&x"
let x = freq[20]/1e9
echo "f_band7_fine0_ghz = $&x"
let x = freq[21]/1e9
echo "f_band7_fine1023_ghz = $&x"
let x = freq[22]/1e9
echo "f_band8_fine0_ghz = $&x"
let x = freq[23]/1e9
echo "f_band8_fine1023_ghz = $&x"
let x = freq[24]/1e9
echo "f_band8_fine512_vctl_minus10mv_ghz = $&x"
let x = freq[25]/1e9
echo "f_band8_fine512_vctl_plus10mv_ghz = $&x"
let x = freq[26]/1e9
echo "f_band9_fine0_ghz = $&x"
let x = freq[27]/1e9
echo "f_band9_fine1023_ghz = $&x"
let x = freq[28]/1e9
echo "f_band10_fine0_ghz = $&x"
let x = freq[29]/1e9
echo "f_band10_fine1023_ghz = $&x"
let x = freq[30]/1e9
echo "f_band11_fine0_ghz = $&x"
let x = freq[31]/1e9
echo "f_band11_fine1023_ghz = $&x"
let x = freq[32]/1e9
echo "f_band12_fine0_ghz = $&x"
let x = freq[33]/1e9
echo "f_band12_fine1023_ghz = $&x"
let x = freq[34]/1e9
echo "f_band13_fine0_ghz = $&x"
let x = freq[35]/1e9
echo "f_band13_fine1023_ghz = $&x"
let x = freq[36]/1e9
echo "f_band14_fine0_ghz = $&x"
let x = freq[37]/1e9
echo "f_band14_fine1023_ghz = $&x"
let x = freq[38]/1e9
echo "f_band15_fine0_ghz = $&x"
let x = freq[39]/1e9
echo "f_band15_fine15_ghz = $&x"
let x = freq[40]/1e9
echo "f_band15_fine16_ghz = $&x"
let x = freq[41]/1e9
echo "f_band15_fine255_ghz = $&x"
let x = freq[42]/1e9
echo "f_band15_fine256_ghz = $&x"
let x = freq[43]/1e9
echo "f_band15_fine511_ghz = $&x"
let x = freq[44]/1e9
echo "f_band15_fine512_ghz = $&x"
let x = freq[45]/1e9
echo "f_band15_fine512_vctl_minus10mv_ghz = $&x"
let x = freq[46]/1e9
echo "f_band15_fine512_vctl_plus10mv_ghz = $&x"
let x = freq[47]/1e9
echo "f_band15_fine1022_ghz = $&x"
let x = freq[48]/1e9
echo "f_band15_fine1023_ghz = $&x"

* band edges and overlap
let fmin_ghz = freq[0]/1e9
let fmax_ghz = freq[48]/1e9
let overlap = vector(15)
let overlap[0] = 100*(freq[7] - freq[8])/freq[8]
let overlap[1] = 100*(freq[9] - freq[10])/freq[10]
let overlap[2] = 100*(freq[11] - freq[12])/freq[12]
let overlap[3] = 100*(freq[13] - freq[14])/freq[14]
let overlap[4] = 100*(freq[15] - freq[16])/freq[16]
let overlap[5] = 100*(freq[17] - freq[18])/freq[18]
let overlap[6] = 100*(freq[19] - freq[20])/freq[20]
let overlap[7] = 100*(freq[21] - freq[22])/freq[22]
let overlap[8] = 100*(freq[23] - freq[26])/freq[26]
let overlap[9] = 100*(freq[27] - freq[28])/freq[28]
let overlap[10] = 100*(freq[29] - freq[30])/freq[30]
let overlap[11] = 100*(freq[31] - freq[32])/freq[32]
let overlap[12] = 100*(freq[33] - freq[34])/freq[34]
let overlap[13] = 100*(freq[35] - freq[36])/freq[36]
let overlap[14] = 100*(freq[37] - freq[38])/freq[38]
let overlap_min_pct = vecmin(overlap)

* fine carries of the bottom and top bands, and the last step of the top band
let carry = vector(6)
let carry[0] = 100*(freq[2] - freq[1])/freq[1]
let carry[1] = 100*(freq[4] - freq[3])/freq[3]
let carry[2] = 100*(freq[40] - freq[39])/freq[39]
let carry[3] = 100*(freq[42] - freq[41])/freq[41]
let carry[4] = 100*(freq[44] - freq[43])/freq[43]
let carry[5] = 100*(freq[48] - freq[47])/freq[47]
let fine_step_max_pct = vecmax(abs(carry))
let fine_step_min_pct = vecmin(carry)

* gain, as the share of frequency gained per volt of vctl drop
let kv_over_f_band0 = (freq[5] - freq[6])/(0.02*(freq[5] + freq[6])/2)
let kv_over_f_band8 = (freq[24] - freq[25])/(0.02*(freq[24] + freq[25])/2)
let kv_over_f_band15 = (freq[45] - freq[46])/(0.02*(freq[45] + freq[46])/2)

* power nearest 5 GHz
let distance = abs(freq - 5e9)
let i = 0
let nearest = 0
while i < steps
  if distance[i] < distance[nearest]
    let nearest = i
  end
  let i = i + 1
end
let f_power_ghz = freq[nearest]/1e9
let power_uw = power[nearest]*1e6
let power_fmax_uw = power[steps-1]*1e6

if bad = 0
  echo "fmin_ghz = $&fmin_ghz"
  echo "fmax_ghz = $&fmax_ghz"
  echo "overlap_min_pct = $&overlap_min_pct"
  echo "fine_step_max_pct = $&fine_step_max_pct"
  echo "fine_step_min_pct = $&fine_step_min_pct"
  echo "kv_over_f_band0 = $&kv_over_f_band0"
  echo "kv_over_f_band8 = $&kv_over_f_band8"
  echo "kv_over_f_band15 = $&kv_over_f_band15"
  echo "f_power_ghz = $&f_power_ghz"
  echo "power_uw = $&power_uw"
  echo "power_fmax_uw = $&power_fmax_uw"
else
  echo "osc bench failed: $&bad steps outside their windows"
end
.endc

.end
