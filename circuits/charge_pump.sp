.subckt charge_pump up upb dn dnb hold_slow hold_fast icp vctrl vdd vss

* current reference
* the diode takes the whole line bias current, and its ratio to the copies sets the pump current
* 108 fins, copies at 32/108, the pump at 0.296 of the line bias current as with the earlier 19-fin mirror
Nicp icp icp vdd vdd pmos_lvt nfin=108 l=40n

* up source and steering pair
* copy of the reference diode, 32/108
Nup_source up_drain icp vdd vdd pmos_lvt nfin=32 l=40n
* low threshold and 16 fins for headroom at the fast end
Nup_switch up_drain upb vctrl vdd pmos_slvt nfin=16
* matches the output switch
Nup_dummy up_drain up dummy vdd pmos_slvt nfin=16

* down sink and steering pair
* gate set by the matching amplifier
Ndn_source dn_drain bias_n vss vss nmos_lvt nfin=32 l=40n
* low threshold and 16 fins for headroom at the slow end
Ndn_switch vctrl dn dn_drain vss nmos_slvt nfin=16
* matches the output switch
Ndn_dummy dummy dnb dn_drain vss nmos_slvt nfin=16

* replica branch, switches held on
* same as the up source
Nreplica_source replica_up icp vdd vdd pmos_lvt nfin=32 l=40n
* same as the up switch
Nreplica_up replica_up vss replica vdd pmos_slvt nfin=16
* same as the down switch
Nreplica_dn replica vdd replica_dn vss nmos_slvt nfin=16
* same as the down sink
Nreplica_sink replica_dn bias_n vss vss nmos_lvt nfin=32 l=40n

* matching amplifier
* the mirror load runs near the sink's current density, so bias_n sits close to the diode
* and the systematic offset stays small up to 120 uA
* tail carries the pump current
Nmatch_tail match_tail icp vdd vdd pmos_lvt nfin=32 l=40n
* wide, keeps the tail out of triode
Nmatch_plus match_mirror replica match_tail vdd pmos_slvt nfin=16 l=40n
* same as the other input
Nmatch_minus bias_n vctrl match_tail vdd pmos_slvt nfin=16 l=40n
* near the sink's current density
Nmatch_load match_mirror match_mirror vss vss nmos_lvt nfin=12 l=40n
* same as the mirror diode
Nmatch_out bias_n match_mirror vss vss nmos_lvt nfin=12 l=40n
* dominant pole of the matching loop
Cmatch bias_n vss {300f*cscale}

* dummy node buffer
* twice the pump current so it can absorb a held switch
Nbuffer_tail buffer_tail icp vdd vdd pmos_lvt nfin=64 l=40n
* low threshold keeps the fast end in range
Nbuffer_plus buffer_mirror vctrl buffer_tail vdd pmos_slvt nfin=8 l=40n
* follower input tied to its output
Nbuffer_minus dummy dummy buffer_tail vdd pmos_slvt nfin=8 l=40n
* mirror load
Nbuffer_load buffer_mirror buffer_mirror vss vss nmos_lvt nfin=8 l=40n
* same as the mirror diode
Nbuffer_out dummy buffer_mirror vss vss nmos_lvt nfin=8 l=40n
* compensation, also holds the dummy node through an edge
Cbuffer dummy vss {50f*cscale}

* hold level reference
* a pmos mirror forces one current through an rvt diode and a degenerated slvt device on the same gate, so
* Rref carries the threshold difference of the two flavours, which the kit holds near 130 mV at every
* process corner. Both run near weak inversion, where that difference depends little on the current.
* the rvt diode runs at 0.77 of the slvt density, which gives the levels the small negative temperature
* slope of the line's test point (about -0.04 mV/K).
* 47 fins, 0.77 of the slvt density
Nref_rvt ref_gate ref_gate vss vss nmos_rvt nfin=47 l=120n
* 36 fins, weak inversion
Nref_slvt ref_drain ref_gate ref_source vss nmos_slvt nfin=36 l=120n
Rref ref_source vss {24k*rscale}
* the cascode holds the slvt drain at a fixed level, so its drain sensitivity does not move the difference with vdd
* 144 fins, low gate drive, leaves the slvt about 50 mV from drain to source
Nref_cascode ref_mirror ref_gate ref_drain vss nmos_slvt nfin=144 l=120n
* 24 fins, diode of the mirror
Nref_diode ref_mirror ref_mirror diode_top vdd pmos_lvt nfin=24 l=120n
Rdiode_top vdd diode_top {11.4k*rscale}
* 24 fins, feeds the rvt diode
Nref_copy ref_gate ref_mirror copy_top vdd pmos_lvt nfin=24 l=120n
Rcopy_top vdd copy_top {11.4k*rscale}

* start-up
* the core also rests with no current, so a weak inverter on ref_gate opens a path into it until it runs.
* 1 fin, overdriven once ref_gate rises
Nstart_sense_p start ref_gate vdd vdd pmos_rvt nfin=1
* 8 fins, holds start low in operation against the pull-up at 125 C and 0.735 V
Nstart_sense_n start ref_gate vss vss nmos_slvt nfin=8 l=40n
* 1 fin, off once the core runs
Nstart ref_mirror start ref_gate vss nmos_rvt nfin=1

* hold levels
* each level is a mirror copy into a resistor of the same kind as Rref, so rscale moves it only through the
* current density, about 7 mV over the passives' spread, and vdd only through the drain sensitivity of the
* copies, about 5 mV from 0.665 to 0.735 V. A 50 mV drop on a source resistor in every mirror device lowers
* the latter, at the cost of headroom that 0.665 V still leaves.
* the resistor and its switch set the settling on the pump capacitor, under 6 ns at every corner.
* 264 fins, eleven times the core current
Nfast_source fast_ref ref_mirror fast_top vdd pmos_lvt nfin=264 l=120n
Rfast_top vdd fast_top {1.036k*rscale}
* 8.07 kohm puts the test level 3.5 to 4% in delay from the fast end of the window, room for 3% of drift
* and the static phase error
Rfast fast_ref vss {8.07k*rscale}
* 168 fins, seven times the core current
Nslow_source slow_ref ref_mirror slow_top vdd pmos_lvt nfin=168 l=120n
Rslow_top vdd slow_top {1.629k*rscale}
Rslow slow_ref vss {7.8k*rscale}

* hold switches
* the pump must be idle while a hold is on
* minimum inverter
Nslow_inv_n hold_slow_b hold_slow vss vss nmos_rvt nfin=1
* minimum inverter
Nslow_inv_p hold_slow_b hold_slow vdd vdd pmos_rvt nfin=1
* 4 fins and a low threshold keep the hold settling under 6 ns at slow and cold
Nslow_pass_n vctrl hold_slow slow_ref vss nmos_lvt nfin=4
* 4 fins and a low threshold keep the hold settling under 6 ns at slow and cold
Nslow_pass_p vctrl hold_slow_b slow_ref vdd pmos_lvt nfin=4
* minimum inverter
Nfast_inv_n hold_fast_b hold_fast vss vss nmos_rvt nfin=1
* minimum inverter
Nfast_inv_p hold_fast_b hold_fast vdd vdd pmos_rvt nfin=1
* 4 fins and a low threshold keep the hold settling under 6 ns at slow and cold
Nfast_pass_n vctrl hold_fast fast_ref vss nmos_lvt nfin=4
* 4 fins and a low threshold keep the hold settling under 6 ns at slow and cold
Nfast_pass_p vctrl hold_fast_b fast_ref vdd pmos_lvt nfin=4

* integrating capacitor
* 500 fF puts the loop's bandwidth near the geometric middle of its window at ss and ff, with room for about four
* sigma of the pump mirror either way. A smaller pump current would do the same but raise the static phase error.
Cintegrate vctrl vss {500f*cscale}

Cicp icp vss {cwire}
Cvctrl vctrl vss {cwire}
Cup_drain up_drain vss {cwire}
Cdn_drain dn_drain vss {cwire}
Cdummy dummy vss {cwire}
Cbias_n bias_n vss {cwire}
Creplica replica vss {cwire}
Creplica_up replica_up vss {cwire}
Creplica_dn replica_dn vss {cwire}
Cmatch_tail match_tail vss {cwire}
Cmatch_mirror match_mirror vss {cwire}
Cbuffer_tail buffer_tail vss {cwire}
Cbuffer_mirror buffer_mirror vss {cwire}
Cfast_ref fast_ref vss {cwire}
Cslow_ref slow_ref vss {cwire}
Cref_gate ref_gate vss {cwire}
Cref_mirror ref_mirror vss {cwire}
Cref_source ref_source vss {cwire}
Cref_drain ref_drain vss {cwire}
Cdiode_top diode_top vss {cwire}
Ccopy_top copy_top vss {cwire}
Cfast_top fast_top vss {cwire}
Cslow_top slow_top vss {cwire}
Cstart start vss {cwire}
Chold_slow_b hold_slow_b vss {cwire}
Chold_fast_b hold_fast_b vss {cwire}
.ends
