* Feedback divider

.subckt divider clk m2 m1 m0 a1 a0 div vdd vss
Xprescaler clk mc prescaled vdd vss prescaler
Xswallow prescaled m2 m1 m0 a1 a0 mc div vdd vss swallow

* wire load
Cw_mc mc vss {0.15f*wire}
Cw_prescaled prescaled vss {0.15f*wire}
Cw_div div vss {0.15f*wire}
.ends divider
