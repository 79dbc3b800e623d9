* Charge pump and loop filter

.subckt cp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 en force_up force_dn vbn vcm vctl vdd vss

* force and enable buffers
Nmp_force_up_n force_up_n force_up vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size
Nmn_force_up_n force_up_n force_up vss vss nmos_rvt l=20n nfin=3 $ INVx1 size
Nmp_force_up_on force_up_on force_up_n vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size, restores the level for the NOR2
Nmn_force_up_on force_up_on force_up_n vss vss nmos_rvt l=20n nfin=3 $ INVx1 size
Nmp_force_dn_n force_dn_n force_dn vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size
Nmn_force_dn_n force_dn_n force_dn vss vss nmos_rvt l=20n nfin=3 $ INVx1 size
Nmp_force_dn_on force_dn_on force_dn_n vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size, restores the level for the NOR2
Nmn_force_dn_on force_dn_on force_dn_n vss vss nmos_rvt l=20n nfin=3 $ INVx1 size
Nmp_en_n en_n en vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size
Nmn_en_n en_n en vss vss nmos_rvt l=20n nfin=3 $ INVx1 size
Nmp_en_on en_on en_n vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size, restores the level for NMOS switches
Nmn_en_on en_on en_n vss vss nmos_rvt l=20n nfin=3 $ INVx1 size
Nmp_amp_return amp_return en_on vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size, takes both amplifier tails so en_n stays at vss
Nmn_amp_return amp_return en_on vss vss nmos_rvt l=20n nfin=3 $ INVx1 size

* steering drivers
* Each PFD output drives exactly one gate here, and the force input of each side is merged into both
* drivers of that side, so up and upb (dn and dnb) pass one gate each on the way to their switches.
* Every driver is a minimum NAND2 or NOR2 with INVx1-size devices, also in its series pair. Stacks at twice
* INVx1 pulled an 8-fin switch gate through the rail in under 3 ps at ff and -40 C, an edge that no 4 ps
* step of the loop run can follow (loop bench note), and no faster than the PFD's own pulse needs.
Nmp_up_steer_pulse up_steer upb vdd vdd pmos_rvt l=20n nfin=3 $ NAND2 of upb and force_up_n, INVx1 pull-up
Nmp_up_steer_force up_steer force_up_n vdd vdd pmos_rvt l=20n nfin=3 $ as Nmp_up_steer_pulse
Nmn_up_steer_pulse up_steer upb up_steer_stack vss nmos_rvt l=20n nfin=3 $ series pair at INVx1 size
Nmn_up_steer_force up_steer_stack force_up_n vss vss nmos_rvt l=20n nfin=3 $ as Nmn_up_steer_pulse
Nmp_up_spill_force up_spill_stack force_up_on vdd vdd pmos_rvt l=20n nfin=3 $ NOR2 of up and force_up_on, series pair at INVx1 size
Nmp_up_spill_pulse up_spill up up_spill_stack vdd pmos_rvt l=20n nfin=3 $ as Nmp_up_spill_force, pulse input next to the output
Nmn_up_spill_pulse up_spill up vss vss nmos_rvt l=20n nfin=3 $ INVx1 pull-down
Nmn_up_spill_force up_spill force_up_on vss vss nmos_rvt l=20n nfin=3 $ as Nmn_up_spill_pulse
Nmp_dn_steer_force dn_steer_stack force_dn_on vdd vdd pmos_rvt l=20n nfin=3 $ NOR2 of dn and force_dn_on, active low
Nmp_dn_steer_pulse dn_steer dn dn_steer_stack vdd pmos_rvt l=20n nfin=3 $ as Nmp_dn_steer_force
Nmn_dn_steer_pulse dn_steer dn vss vss nmos_rvt l=20n nfin=3 $ INVx1 pull-down
Nmn_dn_steer_force dn_steer force_dn_on vss vss nmos_rvt l=20n nfin=3 $ as Nmn_dn_steer_pulse
Nmp_dn_spill_pulse dn_spill dnb vdd vdd pmos_rvt l=20n nfin=3 $ NAND2 of dnb and force_dn_n, active low
Nmp_dn_spill_force dn_spill force_dn_n vdd vdd pmos_rvt l=20n nfin=3 $ as Nmp_dn_spill_pulse
Nmn_dn_spill_pulse dn_spill dnb dn_spill_stack vss nmos_rvt l=20n nfin=3 $ series pair at INVx1 size
Nmn_dn_spill_force dn_spill_stack force_dn_n vss vss nmos_rvt l=20n nfin=3 $ as Nmn_dn_spill_pulse

* current DAC
* Each bit gate is driven from vbn_en by an inverter, so a selected bit sees exactly vbn and no switch
* sits in series with the mirror devices. Every unit and cascode is a stack of two 20 nm gates, the same
* form as the bias block's unit, so every unit drain sits at the bias unit's drain voltage at any code.
Nmp_vbn_en vbn_en en_n vbn vdd pmos_slvt l=20n nfin=1 $ passes vbn while enabled, carries gate charge only
Nmn_vbn_off vbn_en en_n vss vss nmos_rvt l=20n nfin=1 $ turns every bit and cascode off while disabled
Nmp_icp5_n icp5_n icp5 vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size
Nmn_icp5_n icp5_n icp5 vss vss nmos_rvt l=20n nfin=3 $ INVx1 size
Nmp_gate5 gate5 icp5_n vbn_en vdd pmos_slvt l=20n nfin=1 $ passes vbn, slvt so it conducts with its source at vbn
Nmn_gate5 gate5 icp5_n vss vss nmos_rvt l=20n nfin=1 $ turns the bit off
Nmn_dac5_upper unit5 gate5 dac5_stack vss nmos_rvt l=20n nfin=32 $ 32 pump units of 1 uA
Nmn_dac5_lower dac5_stack gate5 vss vss nmos_rvt l=20n nfin=32
Nmn_cascode5_upper dac vbn_en cascode5_stack vss nmos_slvt l=20n nfin=32 $ 32 cascode units
Nmn_cascode5_lower cascode5_stack vbn_en unit5 vss nmos_slvt l=20n nfin=32
Nmp_icp4_n icp4_n icp4 vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size
Nmn_icp4_n icp4_n icp4 vss vss nmos_rvt l=20n nfin=3 $ INVx1 size
Nmp_gate4 gate4 icp4_n vbn_en vdd pmos_slvt l=20n nfin=1 $ as Nmp_gate5
Nmn_gate4 gate4 icp4_n vss vss nmos_rvt l=20n nfin=1 $ turns the bit off
Nmn_dac4_upper unit4 gate4 dac4_stack vss nmos_rvt l=20n nfin=16 $ 16 pump units
Nmn_dac4_lower dac4_stack gate4 vss vss nmos_rvt l=20n nfin=16
Nmn_cascode4_upper dac vbn_en cascode4_stack vss nmos_slvt l=20n nfin=16 $ 16 cascode units
Nmn_cascode4_lower cascode4_stack vbn_en unit4 vss nmos_slvt l=20n nfin=16
Nmp_icp3_n icp3_n icp3 vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size
Nmn_icp3_n icp3_n icp3 vss vss nmos_rvt l=20n nfin=3 $ INVx1 size
Nmp_gate3 gate3 icp3_n vbn_en vdd pmos_slvt l=20n nfin=1 $ as Nmp_gate5
Nmn_gate3 gate3 icp3_n vss vss nmos_rvt l=20n nfin=1 $ turns the bit off
Nmn_dac3_upper unit3 gate3 dac3_stack vss nmos_rvt l=20n nfin=8 $ 8 pump units
Nmn_dac3_lower dac3_stack gate3 vss vss nmos_rvt l=20n nfin=8
Nmn_cascode3_upper dac vbn_en cascode3_stack vss nmos_slvt l=20n nfin=8 $ 8 cascode units
Nmn_cascode3_lower cascode3_stack vbn_en unit3 vss nmos_slvt l=20n nfin=8
Nmp_icp2_n icp2_n icp2 vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size
Nmn_icp2_n icp2_n icp2 vss vss nmos_rvt l=20n nfin=3 $ INVx1 size
Nmp_gate2 gate2 icp2_n vbn_en vdd pmos_slvt l=20n nfin=1 $ as Nmp_gate5
Nmn_gate2 gate2 icp2_n vss vss nmos_rvt l=20n nfin=1 $ turns the bit off
Nmn_dac2_upper unit2 gate2 dac2_stack vss nmos_rvt l=20n nfin=4 $ 4 pump units
Nmn_dac2_lower dac2_stack gate2 vss vss nmos_rvt l=20n nfin=4
Nmn_cascode2_upper dac vbn_en cascode2_stack vss nmos_slvt l=20n nfin=4 $ 4 cascode units
Nmn_cascode2_lower cascode2_stack vbn_en unit2 vss nmos_slvt l=20n nfin=4
Nmp_icp1_n icp1_n icp1 vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size
Nmn_icp1_n icp1_n icp1 vss vss nmos_rvt l=20n nfin=3 $ INVx1 size
Nmp_gate1 gate1 icp1_n vbn_en vdd pmos_slvt l=20n nfin=1 $ as Nmp_gate5
Nmn_gate1 gate1 icp1_n vss vss nmos_rvt l=20n nfin=1 $ turns the bit off
Nmn_dac1_upper unit1 gate1 dac1_stack vss nmos_rvt l=20n nfin=2 $ 2 pump units
Nmn_dac1_lower dac1_stack gate1 vss vss nmos_rvt l=20n nfin=2
Nmn_cascode1_upper dac vbn_en cascode1_stack vss nmos_slvt l=20n nfin=2 $ 2 cascode units
Nmn_cascode1_lower cascode1_stack vbn_en unit1 vss nmos_slvt l=20n nfin=2
Nmp_icp0_n icp0_n icp0 vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 size
Nmn_icp0_n icp0_n icp0 vss vss nmos_rvt l=20n nfin=3 $ INVx1 size
Nmp_gate0 gate0 icp0_n vbn_en vdd pmos_slvt l=20n nfin=1 $ as Nmp_gate5
Nmn_gate0 gate0 icp0_n vss vss nmos_rvt l=20n nfin=1 $ turns the bit off
Nmn_dac0_upper unit0 gate0 dac0_stack vss nmos_rvt l=20n nfin=1 $ 1 pump unit
Nmn_dac0_lower dac0_stack gate0 vss vss nmos_rvt l=20n nfin=1
Nmn_cascode0_upper dac vbn_en cascode0_stack vss nmos_slvt l=20n nfin=1 $ 1 cascode unit
Nmn_cascode0_lower cascode0_stack vbn_en unit0 vss nmos_slvt l=20n nfin=1

* source side
* The reference, the source and the replica source share pgate, and each drain reaches its node through
* a switch of the same size that is on, so all three see the same drop. The reference amplifier holds
* the far side of the reference switch (dac) at vcm, and the source copies the DAC current wherever
* vctl sits at vcm.
Nmp_ref ref_drain pgate vdd vdd pmos_lvt l=20n nfin=24 $ lvt keeps pgate where the reference amplifier has gain at 79 uA (ss)
Nmp_ref_sw dac en_n ref_drain vdd pmos_slvt l=20n nfin=8 $ as the steering switches, and opens the reference while disabled
Nmp_source source_drain pgate vdd vdd pmos_lvt l=20n nfin=24 $ same as Nmp_ref
Nmp_source_steer vctl dn_steer source_drain vdd pmos_slvt l=20n nfin=8 $ into vctl while dn is high
Nmp_source_spill dummy dn_spill source_drain vdd pmos_slvt l=20n nfin=8 $ into the dummy node otherwise
Nmp_replica replica_drain pgate vdd vdd pmos_lvt l=20n nfin=24 $ same as Nmp_ref
Nmp_replica_sw replica en_n replica_drain vdd pmos_slvt l=20n nfin=8 $ same as Nmp_source_steer, on while enabled
Nmp_pgate_off pgate en_on vdd vdd pmos_rvt l=20n nfin=1 $ holds the sources off while disabled
Cpgate pgate vdd {200f*cfactor}

* sink side, gate driven by the error amplifier
Nmn_sink_upper sink_drain ngate sink_stack vss nmos_rvt l=20n nfin=32 $ stacked, so ngate spans a range where the amplifier has gain
Nmn_sink_lower sink_stack ngate vss vss nmos_rvt l=20n nfin=32
Nmn_sink_steer vctl up_steer sink_drain vss nmos_slvt l=20n nfin=8 $ from vctl while up is high
Nmn_sink_spill dummy up_spill sink_drain vss nmos_slvt l=20n nfin=8 $ from the dummy node otherwise
Nmn_replica_upper replica_bottom ngate replica_stack vss nmos_rvt l=20n nfin=32 $ same as the sink
Nmn_replica_lower replica_stack ngate vss vss nmos_rvt l=20n nfin=32
Nmn_replica_sw replica en_on replica_bottom vss nmos_slvt l=20n nfin=8 $ same as Nmn_sink_steer, on while enabled
Nmn_ngate_off ngate en_n vss vss nmos_rvt l=20n nfin=1 $ holds the sinks off while disabled
Cngate ngate vss {200f*cfactor}

* reference amplifier, holds dac at vcm
* Its input range ends near vdd - 0.18 V. Held at vctl instead, dac would follow vctl out of that
* range, pgate would fall, and a forced source current would latch vctl near vdd.
Nmn_ref_amp_dac_upper ref_amp_mirror dac ref_amp_dac_stack vss nmos_slvt l=20n nfin=4 $ same pair as the error amplifier
Nmn_ref_amp_dac_lower ref_amp_dac_stack dac ref_amp_tail vss nmos_slvt l=20n nfin=4
Nmn_ref_amp_vcm_upper pgate vcm ref_amp_vcm_stack vss nmos_slvt l=20n nfin=4 $ same as Nmn_ref_amp_dac
Nmn_ref_amp_vcm_lower ref_amp_vcm_stack vcm ref_amp_tail vss nmos_slvt l=20n nfin=4
Nmp_ref_amp_mirror_upper ref_amp_mirror_stack ref_amp_mirror vdd vdd pmos_rvt l=20n nfin=2 $ stacked for gain
Nmp_ref_amp_mirror_lower ref_amp_mirror ref_amp_mirror ref_amp_mirror_stack vdd pmos_rvt l=20n nfin=2
Nmp_ref_amp_load_upper ref_amp_load_stack ref_amp_mirror vdd vdd pmos_rvt l=20n nfin=2 $ same as the mirror
Nmp_ref_amp_load_lower pgate ref_amp_mirror ref_amp_load_stack vdd pmos_rvt l=20n nfin=2
Rref_amp_tail ref_amp_tail amp_return {50k*rfactor}

* error amplifier, holds replica at vctl
* Both tail resistors return to amp_return, which is at vss while enabled and turns the amplifiers off
* otherwise. Their current must not flow in en_n, which gates the replica and reference switches.
Nmn_amp_replica_upper amp_mirror replica amp_replica_stack vss nmos_slvt l=20n nfin=4 $ slvt for headroom below vcm
Nmn_amp_replica_lower amp_replica_stack replica amp_tail vss nmos_slvt l=20n nfin=4
Nmn_amp_vctl_upper ngate vctl amp_vctl_stack vss nmos_slvt l=20n nfin=4 $ same as Nmn_amp_replica
Nmn_amp_vctl_lower amp_vctl_stack vctl amp_tail vss nmos_slvt l=20n nfin=4
Nmp_amp_mirror_upper amp_mirror_stack amp_mirror vdd vdd pmos_rvt l=20n nfin=2 $ stacked for gain
Nmp_amp_mirror_lower amp_mirror amp_mirror amp_mirror_stack vdd pmos_rvt l=20n nfin=2
Nmp_amp_load_upper amp_load_stack amp_mirror vdd vdd pmos_rvt l=20n nfin=2 $ same as the mirror
Nmp_amp_load_lower ngate amp_mirror amp_load_stack vdd pmos_rvt l=20n nfin=2
Ramp_tail amp_tail amp_return {50k*rfactor}

* dummy buffer, holds dummy at vctl
* Its tail sits on ngate, so it carries about twice the pump current at any code and can take a whole
* forced current, which the dummy node receives from the other side for as long as the pump is forced.
Nmn_buffer_vctl buffer_mirror vctl buffer_tail vss nmos_slvt l=20n nfin=8 $ non-inverting input
Nmn_buffer_dummy dummy dummy buffer_tail vss nmos_slvt l=20n nfin=8 $ output fed back to the inverting input
Nmp_buffer_mirror buffer_mirror buffer_mirror vdd vdd pmos_rvt l=20n nfin=8 $ rvt, so the mirror node sits near vctl
Nmp_buffer_load dummy buffer_mirror vdd vdd pmos_rvt l=20n nfin=8 $ same as Nmp_buffer_mirror
Nmn_buffer_tail buffer_tail ngate vss vss nmos_rvt l=20n nfin=32 $ one gate where the sink has two
Cdummy dummy vss {20f*cfactor}

* loop filter
Rloop vctl vcm {10k*rfactor}
C2 vctl vss {150f*cfactor}

* wire load
Cw_force_up_n force_up_n vss {0.15f*wire}
Cw_force_up_on force_up_on vss {0.15f*wire}
Cw_force_dn_n force_dn_n vss {0.15f*wire}
Cw_force_dn_on force_dn_on vss {0.15f*wire}
Cw_en_n en_n vss {0.15f*wire}
Cw_en_on en_on vss {0.15f*wire}
Cw_amp_return amp_return vss {0.15f*wire}
Cw_up_steer up_steer vss {0.15f*wire}
Cw_up_steer_stack up_steer_stack vss {0.15f*wire}
Cw_up_spill up_spill vss {0.15f*wire}
Cw_up_spill_stack up_spill_stack vss {0.15f*wire}
Cw_dn_steer dn_steer vss {0.15f*wire}
Cw_dn_steer_stack dn_steer_stack vss {0.15f*wire}
Cw_dn_spill dn_spill vss {0.15f*wire}
Cw_dn_spill_stack dn_spill_stack vss {0.15f*wire}
Cw_vbn_en vbn_en vss {0.15f*wire}
Cw_icp5_n icp5_n vss {0.15f*wire}
Cw_gate5 gate5 vss {0.15f*wire}
Cw_dac5_stack dac5_stack vss {0.15f*wire}
Cw_unit5 unit5 vss {0.15f*wire}
Cw_cascode5_stack cascode5_stack vss {0.15f*wire}
Cw_icp4_n icp4_n vss {0.15f*wire}
Cw_gate4 gate4 vss {0.15f*wire}
Cw_dac4_stack dac4_stack vss {0.15f*wire}
Cw_unit4 unit4 vss {0.15f*wire}
Cw_cascode4_stack cascode4_stack vss {0.15f*wire}
Cw_icp3_n icp3_n vss {0.15f*wire}
Cw_gate3 gate3 vss {0.15f*wire}
Cw_dac3_stack dac3_stack vss {0.15f*wire}
Cw_unit3 unit3 vss {0.15f*wire}
Cw_cascode3_stack cascode3_stack vss {0.15f*wire}
Cw_icp2_n icp2_n vss {0.15f*wire}
Cw_gate2 gate2 vss {0.15f*wire}
Cw_dac2_stack dac2_stack vss {0.15f*wire}
Cw_unit2 unit2 vss {0.15f*wire}
Cw_cascode2_stack cascode2_stack vss {0.15f*wire}
Cw_icp1_n icp1_n vss {0.15f*wire}
Cw_gate1 gate1 vss {0.15f*wire}
Cw_dac1_stack dac1_stack vss {0.15f*wire}
Cw_unit1 unit1 vss {0.15f*wire}
Cw_cascode1_stack cascode1_stack vss {0.15f*wire}
Cw_icp0_n icp0_n vss {0.15f*wire}
Cw_gate0 gate0 vss {0.15f*wire}
Cw_dac0_stack dac0_stack vss {0.15f*wire}
Cw_unit0 unit0 vss {0.15f*wire}
Cw_cascode0_stack cascode0_stack vss {0.15f*wire}
Cw_dac dac vss {0.15f*wire}
Cw_ref_drain ref_drain vss {0.15f*wire}
Cw_pgate pgate vss {0.15f*wire}
Cw_source_drain source_drain vss {0.15f*wire}
Cw_replica_drain replica_drain vss {0.15f*wire}
Cw_replica replica vss {0.15f*wire}
Cw_sink_drain sink_drain vss {0.15f*wire}
Cw_sink_stack sink_stack vss {0.15f*wire}
Cw_replica_bottom replica_bottom vss {0.15f*wire}
Cw_replica_stack replica_stack vss {0.15f*wire}
Cw_ngate ngate vss {0.15f*wire}
Cw_ref_amp_dac_stack ref_amp_dac_stack vss {0.15f*wire}
Cw_ref_amp_vcm_stack ref_amp_vcm_stack vss {0.15f*wire}
Cw_ref_amp_mirror ref_amp_mirror vss {0.15f*wire}
Cw_ref_amp_mirror_stack ref_amp_mirror_stack vss {0.15f*wire}
Cw_ref_amp_load_stack ref_amp_load_stack vss {0.15f*wire}
Cw_ref_amp_tail ref_amp_tail vss {0.15f*wire}
Cw_amp_replica_stack amp_replica_stack vss {0.15f*wire}
Cw_amp_vctl_stack amp_vctl_stack vss {0.15f*wire}
Cw_amp_mirror amp_mirror vss {0.15f*wire}
Cw_amp_mirror_stack amp_mirror_stack vss {0.15f*wire}
Cw_amp_load_stack amp_load_stack vss {0.15f*wire}
Cw_amp_tail amp_tail vss {0.15f*wire}
Cw_buffer_mirror buffer_mirror vss {0.15f*wire}
Cw_buffer_tail buffer_tail vss {0.15f*wire}
Cw_dummy dummy vss {0.15f*wire}
Cw_vctl vctl vss {0.15f*wire}

.ends cp
