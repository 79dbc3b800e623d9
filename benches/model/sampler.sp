Sampler switching point after a lag and after a lead decision, for the model fit

.include header.spice
.include cells.spice

Vdd vdd 0 {vdd}

* reference and divided clocks through 200 Ohm and two inverters each. A 1 ns cycle with div 100 ps
* behind or ahead of ref sets the previous decision, then the test edge holds ref high for 2 ns as in the loop.
.param skew=0 condition=100e-12
Vref_src ref_src 0 pwl(0 0 0.5n 0 0.5203n {vdd} 1.0004n {vdd} 1.0207n 0 1.5n 0 1.5203n {vdd} 3.5004n {vdd} 3.5207n 0)
Vdiv_src div_src 0 pwl(0 0 {0.5n+condition} 0 {0.5203n+condition} {vdd} {1.0004n+condition} {vdd} {1.0207n+condition} 0
+ {1.50037n+skew} 0 {1.52067n+skew} {vdd} {3.50077n+skew} {vdd} {3.52107n+skew} 0)
Rref ref_src ref_a 200
Xref1 ref_a ref_b vdd 0 inverter
Xref2 ref_b ref vdd 0 inverter
Rdiv div_src div_a 200
Xdiv1 div_a div_b vdd 0 inverter
Xdiv2 div_b div vdd 0 inverter

Xbbpd ref div early vdd 0 bbpd

* the PFD's input inverters on ref and div, and the logic's input inverter on early
Xref_load ref ref_load vdd 0 inverter
Xdiv_load div div_load vdd 0 inverter
Xearly early early_b vdd 0 inverter
Cw_ref_load ref_load 0 {0.15f*wire}
Cw_div_load div_load 0 {0.15f*wire}
Cw_early_b early_b 0 {0.15f*wire}

.subckt inverter in out vdd vss
Nmp out in vdd vdd pmos_rvt l=20n nfin=3 $ kit INVx1 size
Nmn out in vss vss nmos_rvt l=20n nfin=3 $ kit INVx1 size
Cw_out out vss {0.15f*wire}
.ends inverter

.options method=trap

.control
* bisect the test skew between div leading and div lagging, after each kind of previous decision.
* A 2 ps step moves the pin skew by under 0.1 ps against 1 ps.
foreach condition 100e-12 -100e-12
  set leading = -7.9e-12
  set lagging = 10.3e-12
  repeat 5
    let middle = ($leading + $lagging) / 2
    set middle = "$&middle"
    alterparam skew = $middle
    alterparam condition = $condition
    reset
    tran 2p 5.1n 0 2p
    let half = 0.5 * v(vdd)[0]
    set half = "$&half"
    meas tran decision find v(early) at=5n
    meas tran pins trig v(ref) val=$half rise=2 targ v(div) val=$half rise=2
    let offset = pins - $middle
    set offset = "$&offset"
    if decision > $half
      set leading = "$middle"
    else
      set lagging = "$middle"
    end
  end
  echo "sampler_switch $condition $leading $lagging $offset"
end
.endc

.end
