.subckt charge_pump up upb dn dnb hold_slow hold_fast icp vctrl vdd vss

* current reference
* 32 fins keep the copies out of triode at 120 uA
Nicp icp icp vdd vdd pmos_lvt nfin=32 l=40n

* up source and steering pair
* copy of the reference diode, 1:1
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
* tail carries the reference current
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
* twice the reference so it can absorb a held switch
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

* hold references
* each tap is about 11 kohm, so the pump must be idle while a hold is on
Rfast vdd fast_ref {20k*rscale}
Rmiddle fast_ref slow_ref {16k*rscale}
Rslow slow_ref vss {20k*rscale}

* hold switches
* minimum inverter
Nslow_inv_n hold_slow_b hold_slow vss vss nmos_rvt nfin=1
* minimum inverter
Nslow_inv_p hold_slow_b hold_slow vdd vdd pmos_rvt nfin=1
* regular threshold for low leakage
Nslow_pass_n vctrl hold_slow slow_ref vss nmos_rvt nfin=2
* regular threshold for low leakage
Nslow_pass_p vctrl hold_slow_b slow_ref vdd pmos_rvt nfin=2
* minimum inverter
Nfast_inv_n hold_fast_b hold_fast vss vss nmos_rvt nfin=1
* minimum inverter
Nfast_inv_p hold_fast_b hold_fast vdd vdd pmos_rvt nfin=1
* regular threshold for low leakage
Nfast_pass_n vctrl hold_fast fast_ref vss nmos_rvt nfin=2
* regular threshold for low leakage
Nfast_pass_p vctrl hold_fast_b fast_ref vdd pmos_rvt nfin=2

* integrating capacitor
* 0.35 pF in place of the planned 0.5 pF, because the first closed loop at tt settled at about 22 MHz
* against the 29 MHz that the line's gain promised.
Cintegrate vctrl vss {350f*cscale}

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
Chold_slow_b hold_slow_b vss {cwire}
Chold_fast_b hold_fast_b vss {cwire}
.ends
