.subckt cp up upb dn dnb hold preset icp2 icp1 icp0 ibias vctrl vdd vss

* REFERENCE
* The sink is the fixed reference and the source follows it through the replica
* loop. Every current device sits on its own source resistor, which has no spread
* of its own and takes up most of the device's threshold spread.
Rbias_diode vdd bias_diode_source {5k*rscale}
Nbias_diode ibias ibias bias_diode_source vdd pmos_lvt nfin=8 l=40n  $ 1.25 uA a fin from the 10 uA sink, 50 mV on the resistor
Rbias_copy vdd bias_copy_source {2.857k*rscale}
Nbias_copy down_bias ibias bias_copy_source vdd pmos_lvt nfin=14 l=40n  $ fourteen fins give two units, 17.5 uA
Rdown_diode down_diode_source vss {2.5k*rscale}
Ndown_diode down_bias down_bias down_diode_source vss nmos_lvt nfin=192 l=40n  $ two sink units

* CODE DECODE
Nicp2_invp icp2b icp2 vdd vdd pmos_lvt nfin=1 l=20n                $ logic only
Nicp2_invn icp2b icp2 vss vss nmos_lvt nfin=1 l=20n                $ logic only
Nicp1_invp icp1b icp1 vdd vdd pmos_lvt nfin=1 l=20n                $ logic only
Nicp1_invn icp1b icp1 vss vss nmos_lvt nfin=1 l=20n                $ logic only
Nicp0_invp icp0b icp0 vdd vdd pmos_lvt nfin=1 l=20n                $ logic only
Nicp0_invn icp0b icp0 vss vss nmos_lvt nfin=1 l=20n                $ logic only

* SOURCE GATES BY CODE
* Each weighted group takes its gate from the bias line or is parked at its rail,
* which leaves no switch in series with the output devices.
Nup2_passn up_bias icp2 up_gate2 vss nmos_lvt nfin=2 l=20n          $ static, low on-resistance only
Nup2_passp up_bias icp2b up_gate2 vdd pmos_lvt nfin=2 l=20n         $ static, low on-resistance only
Nup2_park up_gate2 icp2 vdd vdd pmos_lvt nfin=1 l=20n               $ holds the group off
Nup1_passn up_bias icp1 up_gate1 vss nmos_lvt nfin=2 l=20n          $ static, low on-resistance only
Nup1_passp up_bias icp1b up_gate1 vdd pmos_lvt nfin=2 l=20n         $ static, low on-resistance only
Nup1_park up_gate1 icp1 vdd vdd pmos_lvt nfin=1 l=20n               $ holds the group off
Nup0_passn up_bias icp0 up_gate0 vss nmos_lvt nfin=2 l=20n          $ static, low on-resistance only
Nup0_passp up_bias icp0b up_gate0 vdd pmos_lvt nfin=2 l=20n         $ static, low on-resistance only
Nup0_park up_gate0 icp0 vdd vdd pmos_lvt nfin=1 l=20n               $ holds the group off
Ndown2_passn down_bias icp2 down_gate2 vss nmos_lvt nfin=2 l=20n    $ static, low on-resistance only
Ndown2_passp down_bias icp2b down_gate2 vdd pmos_lvt nfin=2 l=20n   $ static, low on-resistance only
Ndown2_park down_gate2 icp2b vss vss nmos_lvt nfin=1 l=20n          $ holds the group off
Ndown1_passn down_bias icp1 down_gate1 vss nmos_lvt nfin=2 l=20n    $ static, low on-resistance only
Ndown1_passp down_bias icp1b down_gate1 vdd pmos_lvt nfin=2 l=20n   $ static, low on-resistance only
Ndown1_park down_gate1 icp1b vss vss nmos_lvt nfin=1 l=20n          $ holds the group off
Ndown0_passn down_bias icp0 down_gate0 vss nmos_lvt nfin=2 l=20n    $ static, low on-resistance only
Ndown0_passp down_bias icp0b down_gate0 vdd pmos_lvt nfin=2 l=20n   $ static, low on-resistance only
Ndown0_park down_gate0 icp0b vss vss nmos_lvt nfin=1 l=20n          $ holds the group off

* SOURCE UNITS
* One unit is 8.75 uA. Four are always on and the code adds 4, 2 and 1, so the
* current is (4 + code)/8 of 70 uA. A source unit is 48 fins over 8k (70 mV) and a
* sink unit 96 fins over 5k (44 mV). The many fins keep the current density low,
* where the devices need little drain voltage, and bring the threshold spread of
* a unit down to about 2 mV. The sink keeps the smaller resistor because it must
* stay within 10% at 0.15 V at ss, where rscale puts about 53 mV on it.
Rup_base vdd up_base_source {2k*rscale}
Nup_base up_node up_bias up_base_source vdd pmos_lvt nfin=192 l=40n  $ four units
Rup_bit2 vdd up_bit2_source {2k*rscale}
Nup_bit2 up_node up_gate2 up_bit2_source vdd pmos_lvt nfin=192 l=40n  $ four units
Rup_bit1 vdd up_bit1_source {4k*rscale}
Nup_bit1 up_node up_gate1 up_bit1_source vdd pmos_lvt nfin=96 l=40n  $ two units
Rup_bit0 vdd up_bit0_source {8k*rscale}
Nup_bit0 up_node up_gate0 up_bit0_source vdd pmos_lvt nfin=48 l=40n  $ one unit
Rdown_base down_base_source vss {1.25k*rscale}
Ndown_base down_node down_bias down_base_source vss nmos_lvt nfin=384 l=40n  $ four units
Rdown_bit2 down_bit2_source vss {1.25k*rscale}
Ndown_bit2 down_node down_gate2 down_bit2_source vss nmos_lvt nfin=384 l=40n  $ four units
Rdown_bit1 down_bit1_source vss {2.5k*rscale}
Ndown_bit1 down_node down_gate1 down_bit1_source vss nmos_lvt nfin=192 l=40n  $ two units
Rdown_bit0 down_bit0_source vss {5k*rscale}
Ndown_bit0 down_node down_gate0 down_bit0_source vss nmos_lvt nfin=96 l=40n  $ one unit

* STEERING LOGIC
Nhold_invp holdb hold vdd vdd pmos_lvt nfin=1 l=20n                $ logic only
Nhold_invn holdb hold vss vss nmos_lvt nfin=1 l=20n                $ logic only
* up to vctrl: nand(up, holdb)
Nup_out_p1 up_out_gate up vdd vdd pmos_lvt nfin=4 l=20n            $ drives a 32-fin switch
Nup_out_p2 up_out_gate holdb vdd vdd pmos_lvt nfin=4 l=20n         $ drives a 32-fin switch
Nup_out_n1 up_out_gate up up_out_stack vss nmos_lvt nfin=4 l=20n   $ stacked, so twice the PMOS pull
Nup_out_n2 up_out_stack holdb vss vss nmos_lvt nfin=4 l=20n        $ stacked, so twice the PMOS pull
* up to dummy: nor(upb, hold)
Nup_dummy_p1 up_dummy_stack upb vdd vdd pmos_lvt nfin=8 l=20n      $ stacked, so twice the NMOS pull
Nup_dummy_p2 up_dummy_gate hold up_dummy_stack vdd pmos_lvt nfin=8 l=20n  $ stacked, so twice the NMOS pull
Nup_dummy_n1 up_dummy_gate upb vss vss nmos_lvt nfin=4 l=20n       $ drives a 32-fin switch
Nup_dummy_n2 up_dummy_gate hold vss vss nmos_lvt nfin=4 l=20n      $ drives a 32-fin switch
* down to vctrl: nor(dnb, hold)
Ndown_out_p1 down_out_stack dnb vdd vdd pmos_lvt nfin=6 l=20n      $ stacked, so twice the NMOS pull
Ndown_out_p2 down_out_gate hold down_out_stack vdd pmos_lvt nfin=6 l=20n  $ stacked, so twice the NMOS pull
Ndown_out_n1 down_out_gate dnb vss vss nmos_lvt nfin=3 l=20n       $ drives a 24-fin switch
Ndown_out_n2 down_out_gate hold vss vss nmos_lvt nfin=3 l=20n      $ drives a 24-fin switch
* down to dummy: nand(dn, holdb)
Ndown_dummy_p1 down_dummy_gate dn vdd vdd pmos_lvt nfin=3 l=20n    $ drives a 24-fin switch
Ndown_dummy_p2 down_dummy_gate holdb vdd vdd pmos_lvt nfin=3 l=20n $ drives a 24-fin switch
Ndown_dummy_n1 down_dummy_gate dn down_dummy_stack vss nmos_lvt nfin=3 l=20n  $ stacked, so twice the PMOS pull
Ndown_dummy_n2 down_dummy_stack holdb vss vss nmos_lvt nfin=3 l=20n  $ stacked, so twice the PMOS pull

* STEERING SWITCHES
* Off switches sit with their gates beyond the rail side of vctrl, so they leak
* little while hold keeps vctrl near the middle of the range.
Nup_out up_node up_out_gate vctrl vdd pmos_slvt nfin=32 l=20n       $ 20 mV drop at 70 uA near the top
Nup_dummy up_node up_dummy_gate dummy vdd pmos_slvt nfin=32 l=20n   $ same as Nup_out
Ndown_out down_node down_out_gate vctrl vss nmos_slvt nfin=24 l=20n  $ 15 mV drop at 70 uA near the bottom
Ndown_dummy down_node down_dummy_gate dummy vss nmos_slvt nfin=24 l=20n  $ same as Ndown_out

* REPLICA LOOP
* Eight units of each side meet at the replica node through an always-on copy of
* their switch. The amplifier moves up_bias until that node sits on vctrl, so the
* source equals the sink at the present control voltage. Any spread between replica
* and output devices goes straight into the match, which is why the replica carries
* as many units as the output at code 4.
Rreplica_up vdd replica_up_source {1k*rscale}
Nreplica_up replica_up_node up_bias replica_up_source vdd pmos_lvt nfin=384 l=40n  $ eight units
Nreplica_up_switch replica_up_node vss replica vdd pmos_slvt nfin=32 l=20n  $ same as Nup_out
Rreplica_down replica_down_source vss {0.625k*rscale}
Nreplica_down replica_down_node down_bias replica_down_source vss nmos_lvt nfin=768 l=40n  $ eight units
Nreplica_down_switch replica_down_node vdd replica vss nmos_slvt nfin=24 l=20n  $ same as Ndown_out
* replica amplifier, NMOS pair
* Pairs and loads are wide for a small offset. An offset here moves the replica
* off vctrl, and near the ends of the range the currents are steep in drain voltage.
Rloop_ntail loop_ntail_source vss {2.5k*rscale}
Nloop_ntail loop_ntail down_bias loop_ntail_source vss nmos_lvt nfin=192 l=40n  $ two units, 17.5 uA
Nloop_npos loop_nmirror replica loop_ntail vss nmos_slvt nfin=64 l=40n  $ 2.7 mV of spread on the pair
Nloop_nneg up_bias vctrl loop_ntail vss nmos_slvt nfin=64 l=40n  $ matches Nloop_npos
Nloop_pdiode loop_nmirror loop_nmirror vdd vdd pmos_lvt nfin=16 l=80n  $ long, so its own spread counts little at the input
Nloop_pmirror up_bias loop_nmirror vdd vdd pmos_lvt nfin=16 l=80n  $ matches Nloop_pdiode
* replica amplifier, PMOS pair
Rloop_ptail vdd loop_ptail_source {2.5k*rscale}
Nloop_ptail loop_ptail ibias loop_ptail_source vdd pmos_lvt nfin=16 l=40n  $ 20 uA, 50 mV on the resistor
Nloop_ppos loop_pmirror replica loop_ptail vdd pmos_slvt nfin=64 l=40n  $ 2.7 mV of spread on the pair
Nloop_pneg up_bias vctrl loop_ptail vdd pmos_slvt nfin=64 l=40n  $ matches Nloop_ppos
* The NMOS load's diode must sit near up_bias, or the mirror's drain voltages differ
* and the PMOS pair takes an offset. With 40n loads the replica sat 31 mV above
* vctrl at 0.14 V at ss, and with 160n loads it stays within about 10 mV from 0.13 V up.
Nloop_ndiode loop_pmirror loop_pmirror vss vss nmos_lvt nfin=4 l=160n  $ long, so it sits near up_bias
Nloop_nmirror up_bias loop_pmirror vss vss nmos_lvt nfin=4 l=160n  $ matches Nloop_ndiode
* dominant pole, returned to vdd so the rail does not move the source gates
* The filter resistor lifts vctrl past the source's range for as long as up runs
* alone, and the loop must recover within the next both-on interval. With 2 pF
* the pump bench read 10.9% of match at tt, against 4.7% at 0.5 pF, from the top
* steps of its staircase.
Cloop up_bias vdd {0.5p*cscale}

* DUMMY BUFFER
* Two five-transistor amplifiers share the output, the NMOS pair working near the
* top of the range and the PMOS pair near the bottom.
Rbuffer_ntail buffer_ntail_source vss {0.5556k*rscale}
Nbuffer_ntail buffer_ntail down_bias buffer_ntail_source vss nmos_lvt nfin=864 l=40n  $ nine units, to source a whole sink current
Nbuffer_npos buffer_nmirror vctrl buffer_ntail vss nmos_slvt nfin=16 l=40n  $ 2.5 uA a fin
Nbuffer_nneg dummy dummy buffer_ntail vss nmos_slvt nfin=16 l=40n      $ matches Nbuffer_npos
Nbuffer_pdiode buffer_nmirror buffer_nmirror vdd vdd pmos_lvt nfin=16 l=40n  $ 40 uA load
Nbuffer_pmirror dummy buffer_nmirror vdd vdd pmos_lvt nfin=16 l=40n    $ matches Nbuffer_pdiode
Rbuffer_ptail vdd buffer_ptail_source {625*rscale}
Nbuffer_ptail buffer_ptail ibias buffer_ptail_source vdd pmos_lvt nfin=64 l=40n  $ 80 uA, to sink a whole source current
Nbuffer_ppos buffer_pmirror vctrl buffer_ptail vdd pmos_slvt nfin=16 l=40n  $ 2.5 uA a fin
Nbuffer_pneg dummy dummy buffer_ptail vdd pmos_slvt nfin=16 l=40n      $ matches Nbuffer_ppos
Nbuffer_ndiode buffer_pmirror buffer_pmirror vss vss nmos_lvt nfin=16 l=40n  $ 40 uA load
Nbuffer_nmirror dummy buffer_pmirror vss vss nmos_lvt nfin=16 l=40n    $ matches Nbuffer_ndiode
* holds the dummy through a full one-sided pulse
Cdummy dummy vss {1p*cscale}

* PRESET
* Each half is a rail switch, the 10k resistor and a transmission gate at vctrl.
* While preset is low the inner end of the resistor is clamped to the dummy, so the
* gate at vctrl sees almost no voltage and the rail switch leaks into the buffer.
Npreset_invp presetb preset vdd vdd pmos_lvt nfin=1 l=20n              $ logic only
Npreset_invn presetb preset vss vss nmos_lvt nfin=1 l=20n              $ logic only

* clamp and pass never overlap
* The rail switches and pass gates open only once a delayed copy of preset agrees
* with it, and the clamps close by the same rule. A clamp that overlaps the divider
* ties the buffer output to its own input, and the solver stalls on that edge.
Ndelay1_p delay1 preset vdd vdd pmos_lvt nfin=1 l=40n                  $ slow on purpose
Ndelay1_n delay1 preset vss vss nmos_lvt nfin=1 l=40n                  $ slow on purpose
Ndelay2_p delay2 delay1 vdd vdd pmos_lvt nfin=1 l=40n                  $ slow on purpose
Ndelay2_n delay2 delay1 vss vss nmos_lvt nfin=1 l=40n                  $ slow on purpose
Ndelay3_p preset_lateb delay2 vdd vdd pmos_lvt nfin=1 l=40n            $ slow on purpose
Ndelay3_n preset_lateb delay2 vss vss nmos_lvt nfin=1 l=40n            $ slow on purpose
Ndelay4_p preset_late preset_lateb vdd vdd pmos_lvt nfin=1 l=20n       $ logic only
Ndelay4_n preset_late preset_lateb vss vss nmos_lvt nfin=1 l=20n       $ logic only
* pass_on: nor(presetb, preset_lateb)
Npass_p1 pass_stack presetb vdd vdd pmos_lvt nfin=2 l=20n             $ stacked, so twice the NMOS pull
Npass_p2 pass_on preset_lateb pass_stack vdd pmos_lvt nfin=2 l=20n    $ stacked, so twice the NMOS pull
Npass_n1 pass_on presetb vss vss nmos_lvt nfin=1 l=20n                $ logic only
Npass_n2 pass_on preset_lateb vss vss nmos_lvt nfin=1 l=20n           $ logic only
Npass_invp pass_off pass_on vdd vdd pmos_lvt nfin=2 l=20n             $ drives 24 fins of gate
Npass_invn pass_off pass_on vss vss nmos_lvt nfin=2 l=20n             $ drives 24 fins of gate
* clamp_on: nor(preset, preset_late)
Nclamp_p1 clamp_stack preset vdd vdd pmos_lvt nfin=2 l=20n            $ stacked, so twice the NMOS pull
Nclamp_p2 clamp_on preset_late clamp_stack vdd pmos_lvt nfin=2 l=20n  $ stacked, so twice the NMOS pull
Nclamp_n1 clamp_on preset vss vss nmos_lvt nfin=1 l=20n               $ logic only
Nclamp_n2 clamp_on preset_late vss vss nmos_lvt nfin=1 l=20n          $ logic only
Nclamp_invp clamp_off clamp_on vdd vdd pmos_lvt nfin=1 l=20n          $ logic only
Nclamp_invn clamp_off clamp_on vss vss nmos_lvt nfin=1 l=20n          $ logic only

* divider halves
Npreset_top preset_top_rail pass_off vdd vdd pmos_slvt nfin=16 l=20n   $ about 100 ohm, against 10k
Rpreset_top preset_top_rail preset_top {10k*rscale}
Npreset_top_passn preset_top pass_on vctrl vss nmos_slvt nfin=4 l=20n    $ same gate as the lower half, so its drop cancels
Npreset_top_passp preset_top pass_off vctrl vdd pmos_slvt nfin=4 l=20n   $ same gate as the lower half
Npreset_top_clampn preset_top clamp_on dummy vss nmos_lvt nfin=1 l=20n   $ carries leakage only
Npreset_top_clampp preset_top clamp_off dummy vdd pmos_lvt nfin=1 l=20n  $ carries leakage only
Npreset_bottom preset_bottom_rail pass_on vss vss nmos_slvt nfin=12 l=20n  $ about 100 ohm, against 10k
Rpreset_bottom preset_bottom preset_bottom_rail {10k*rscale}
Npreset_bottom_passn preset_bottom pass_on vctrl vss nmos_slvt nfin=4 l=20n    $ as the upper half
Npreset_bottom_passp preset_bottom pass_off vctrl vdd pmos_slvt nfin=4 l=20n   $ as the upper half
Npreset_bottom_clampn preset_bottom clamp_on dummy vss nmos_lvt nfin=1 l=20n   $ carries leakage only
Npreset_bottom_clampp preset_bottom clamp_off dummy vdd pmos_lvt nfin=1 l=20n  $ carries leakage only

* WIRE LOAD
Cw1 down_bias vss {cwire}
Cw2 up_bias vss {cwire}
Cw3 icp2b vss {cwire}
Cw4 icp1b vss {cwire}
Cw5 icp0b vss {cwire}
Cw6 up_gate2 vss {cwire}
Cw7 up_gate1 vss {cwire}
Cw8 up_gate0 vss {cwire}
Cw9 down_gate2 vss {cwire}
Cw10 down_gate1 vss {cwire}
Cw11 down_gate0 vss {cwire}
Cw12 up_node vss {cwire}
Cw13 down_node vss {cwire}
Cw14 holdb vss {cwire}
Cw15 up_out_gate vss {cwire}
Cw16 up_out_stack vss {cwire}
Cw17 up_dummy_gate vss {cwire}
Cw18 up_dummy_stack vss {cwire}
Cw19 down_out_gate vss {cwire}
Cw20 down_out_stack vss {cwire}
Cw21 down_dummy_gate vss {cwire}
Cw22 down_dummy_stack vss {cwire}
Cw23 dummy vss {cwire}
Cw24 replica vss {cwire}
Cw25 replica_up_node vss {cwire}
Cw26 replica_down_node vss {cwire}
Cw27 loop_ntail vss {cwire}
Cw28 loop_nmirror vss {cwire}
Cw29 loop_ptail vss {cwire}
Cw30 loop_pmirror vss {cwire}
Cw31 buffer_ntail vss {cwire}
Cw32 buffer_nmirror vss {cwire}
Cw33 buffer_ptail vss {cwire}
Cw34 buffer_pmirror vss {cwire}
Cw35 presetb vss {cwire}
Cw36 preset_top_rail vss {cwire}
Cw37 preset_top vss {cwire}
Cw38 preset_bottom_rail vss {cwire}
Cw39 preset_bottom vss {cwire}
Cw40 delay1 vss {cwire}
Cw41 delay2 vss {cwire}
Cw42 preset_lateb vss {cwire}
Cw43 preset_late vss {cwire}
Cw44 pass_stack vss {cwire}
Cw45 pass_on vss {cwire}
Cw46 pass_off vss {cwire}
Cw47 clamp_stack vss {cwire}
Cw48 clamp_on vss {cwire}
Cw49 clamp_off vss {cwire}
Cw50 bias_diode_source vss {cwire}
Cw51 bias_copy_source vss {cwire}
Cw52 down_diode_source vss {cwire}
Cw53 up_base_source vss {cwire}
Cw54 up_bit2_source vss {cwire}
Cw55 up_bit1_source vss {cwire}
Cw56 up_bit0_source vss {cwire}
Cw57 down_base_source vss {cwire}
Cw58 down_bit2_source vss {cwire}
Cw59 down_bit1_source vss {cwire}
Cw60 down_bit0_source vss {cwire}
Cw61 replica_up_source vss {cwire}
Cw62 replica_down_source vss {cwire}
Cw63 loop_ntail_source vss {cwire}
Cw64 buffer_ntail_source vss {cwire}
Cw65 buffer_ptail_source vss {cwire}
Cw66 loop_ptail_source vss {cwire}
.ends cp
