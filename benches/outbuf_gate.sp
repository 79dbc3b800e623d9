Outbuf output gate with oe toggled at random ring phases

.include ../circuits/outbuf.sp

.param freq=5g
.param period={1/freq}
.param droop=0.12
.param ringtop={vdd-droop}
.csparam stop={14*period}

* Supply
Vdd vdd 0 {vdd}

* Ring node model, 25 ps edges through 1 kOhm
Vring ring_source 0 PULSE(0 {ringtop} {period/4} 25p 25p {period/2-25p} {period})
Rring ring_source ring 1k

* Enable with 20 ps edges through 1 kOhm
* The gate script replaces this line with its seeded toggles.
Voe oe_source 0 PWL(0 0 {3.1*period} 0 {3.1*period+20p} {vdd} {9.6*period} {vdd} {9.6*period+20p} 0)
Roe oe_source oe 1k

* Device under test
Xbuffer ring oe clk_out clk_fb vdd 0 outbuf

* Clock tree and prescaler input loads
Ctree clk_out 0 30f
Nload_n load clk_fb 0 0 nmos_rvt l=20n nfin=3
Nload_p load clk_fb vdd vdd pmos_rvt l=20n nfin=3
Cload load 0 0.5f

.options method=trap

.control
tran 0.5p $&stop 0 1p
wrdata clk_out.txt v(clk_out)
wrdata clk_fb.txt v(clk_fb)
wrdata oe.txt v(oe)
.endc

.end
