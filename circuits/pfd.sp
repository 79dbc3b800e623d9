* TSPC phase-frequency detector

.subckt pfd ref div en up upb dn dnb vdd vss

* input buffers
Nmp_ref refb ref vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size, same load as the sampler input
Nmn_ref refb ref vss vss nmos_rvt l=20n nfin=3 $ INVx1 size
Nmp_div divb div vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size, mirrors the ref side
Nmn_div divb div vss vss nmos_rvt l=20n nfin=3 $ INVx1 size
Nmp_en enb en vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size
Nmn_en enb en vss vss nmos_rvt l=20n nfin=3 $ INVx1 size

* up flop, clocked on the falling edge of refb
Nmp_arm_up arm_up resetb vdd vdd pmos_rvt l=20n nfin=3 $ disarms within the reset pulse
Nmn_arm_up arm_up refb arm_up_s vss nmos_rvt l=20n nfin=3 $ rearms while ref is low, speed not critical
Nmn_arm_up_r arm_up_s resetb vss vss nmos_rvt l=20n nfin=3 $ stack blocks rearming during reset
Nmp_set_up_a set_up_s arm_up vdd vdd pmos_rvt l=20n nfin=3 $ kit-sized, precharges set_up_s while ref is low
Nmp_set_up set_up refb set_up_s vdd pmos_rvt l=20n nfin=3 $ clock device, sets the up edge
Nmn_set_up set_up arm_up vss vss nmos_rvt l=20n nfin=3 $ clears set_up at reset

* dn flop, same as up
Nmp_arm_dn arm_dn resetb vdd vdd pmos_rvt l=20n nfin=3 $ as arm_up
Nmn_arm_dn arm_dn divb arm_dn_s vss nmos_rvt l=20n nfin=3 $ as arm_up
Nmn_arm_dn_r arm_dn_s resetb vss vss nmos_rvt l=20n nfin=3 $ as arm_up
Nmp_set_dn_a set_dn_s arm_dn vdd vdd pmos_rvt l=20n nfin=3 $ as set_up
Nmp_set_dn set_dn divb set_dn_s vdd pmos_rvt l=20n nfin=3 $ as set_up
Nmn_set_dn set_dn arm_dn vss vss nmos_rvt l=20n nfin=3 $ as set_up

* reset gate, AOI21 of set_up, set_dn and enb
Nmp_rst_up reset_p set_up vdd vdd pmos_rvt l=20n nfin=3 $ kit-sized logic
Nmp_rst_dn reset_p set_dn vdd vdd pmos_rvt l=20n nfin=3 $ kit-sized logic
Nmp_rst_en reset_gate enb reset_p vdd pmos_rvt l=20n nfin=3 $ kit-sized logic
Nmn_rst_up reset_gate set_up reset_n vss nmos_rvt l=20n nfin=3 $ kit-sized logic
Nmn_rst_dn reset_n set_dn vss vss nmos_rvt l=20n nfin=3 $ kit-sized logic
Nmn_rst_en reset_gate enb vss vss nmos_rvt l=20n nfin=3 $ kit-sized logic

* reset delay
Nmp_dly1 reset reset_gate vdd vdd pmos_rvt l=20n nfin=3 $ sets the reset pulse width
Nmn_dly1 reset reset_gate vss vss nmos_rvt l=20n nfin=3 $ sets the reset pulse width
Nmp_dly2 resetb reset vdd vdd pmos_rvt l=20n nfin=3 $ drives four flop gates
Nmn_dly2 resetb reset vss vss nmos_rvt l=20n nfin=3 $ drives four flop gates

* output buffers
* Each output passes two stages, so up and upb (dn and dnb) switch together at the pump's steering
* switches. upb takes a transmission gate that is always on in place of the first inverter of up, and a
* pair of small cross-coupled inverters pulls the two outputs into step.
Nmp_up_n up_n set_up vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size
Nmn_up_n up_n set_up vss vss nmos_rvt l=20n nfin=3 $ INVx1 size
Nmp_up up up_n vdd vdd pmos_rvt l=20n nfin=3 $ drives one pump gate
Nmn_up up up_n vss vss nmos_rvt l=20n nfin=3 $ drives one pump gate
Nmn_up_pass up_pass vdd set_up vss nmos_rvt l=20n nfin=3 $ always on, stands in for the inverter of up_n
Nmp_up_pass up_pass vss set_up vdd pmos_rvt l=20n nfin=3 $ always on
Nmp_upb upb up_pass vdd vdd pmos_rvt l=20n nfin=3 $ drives one pump gate
Nmn_upb upb up_pass vss vss nmos_rvt l=20n nfin=3 $ drives one pump gate
Nmp_up_align up upb vdd vdd pmos_rvt l=20n nfin=1 $ cross-coupled pair, aligns up with upb
Nmn_up_align up upb vss vss nmos_rvt l=20n nfin=1
Nmp_upb_align upb up vdd vdd pmos_rvt l=20n nfin=1 $ aligns upb with up
Nmn_upb_align upb up vss vss nmos_rvt l=20n nfin=1
Nmp_dn_n dn_n set_dn vdd vdd pmos_rvt l=20n nfin=3 $ as up
Nmn_dn_n dn_n set_dn vss vss nmos_rvt l=20n nfin=3
Nmp_dn dn dn_n vdd vdd pmos_rvt l=20n nfin=3
Nmn_dn dn dn_n vss vss nmos_rvt l=20n nfin=3
Nmn_dn_pass dn_pass vdd set_dn vss nmos_rvt l=20n nfin=3 $ as up_pass
Nmp_dn_pass dn_pass vss set_dn vdd pmos_rvt l=20n nfin=3
Nmp_dnb dnb dn_pass vdd vdd pmos_rvt l=20n nfin=3
Nmn_dnb dnb dn_pass vss vss nmos_rvt l=20n nfin=3
Nmp_dn_align dn dnb vdd vdd pmos_rvt l=20n nfin=1 $ as up_align
Nmn_dn_align dn dnb vss vss nmos_rvt l=20n nfin=1
Nmp_dnb_align dnb dn vdd vdd pmos_rvt l=20n nfin=1
Nmn_dnb_align dnb dn vss vss nmos_rvt l=20n nfin=1

* wire load
Cw_refb refb vss {0.15f*wire}
Cw_divb divb vss {0.15f*wire}
Cw_enb enb vss {0.15f*wire}
Cw_arm_up arm_up vss {0.15f*wire}
Cw_arm_up_s arm_up_s vss {0.15f*wire}
Cw_set_up set_up vss {0.15f*wire}
Cw_set_up_s set_up_s vss {0.15f*wire}
Cw_arm_dn arm_dn vss {0.15f*wire}
Cw_arm_dn_s arm_dn_s vss {0.15f*wire}
Cw_set_dn set_dn vss {0.15f*wire}
Cw_set_dn_s set_dn_s vss {0.15f*wire}
Cw_reset_p reset_p vss {0.15f*wire}
Cw_reset_n reset_n vss {0.15f*wire}
Cw_reset_gate reset_gate vss {0.15f*wire}
Cw_reset reset vss {0.15f*wire}
Cw_resetb resetb vss {0.15f*wire}
Cw_up_n up_n vss {0.15f*wire}
Cw_up_pass up_pass vss {0.15f*wire}
Cw_upb upb vss {0.15f*wire}
Cw_up up vss {0.15f*wire}
Cw_dn_n dn_n vss {0.15f*wire}
Cw_dn_pass dn_pass vss {0.15f*wire}
Cw_dnb dnb vss {0.15f*wire}
Cw_dn dn vss {0.15f*wire}

.ends pfd
