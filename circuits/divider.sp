* Feedback divider

.subckt divider clk m2 m1 m0 a1 a0 div vdd vss
Xprescaler clk mc prescaled vdd vss prescaler
Xswallow prescaled m2 m1 m0 a1 a0 mc div vdd vss swallow

.ends divider
