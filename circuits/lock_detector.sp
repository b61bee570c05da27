.subckt lock_detector ref fb window vdd vss

* edge delays
* one fin, two stages set the window
Nref_d1_p ref_d1 ref vdd vdd pmos_rvt nfin=1
* one fin, two stages set the window
Nref_d1_n ref_d1 ref vss vss nmos_rvt nfin=1
* one fin, two stages set the window
Nref_delayed_p ref_delayed ref_d1 vdd vdd pmos_rvt nfin=1
* one fin, two stages set the window
Nref_delayed_n ref_delayed ref_d1 vss vss nmos_rvt nfin=1
* one fin, matched to the ref side
Nfb_d1_p fb_d1 fb vdd vdd pmos_rvt nfin=1
* one fin, matched to the ref side
Nfb_d1_n fb_d1 fb vss vss nmos_rvt nfin=1
* one fin, matched to the ref side
Nfb_delayed_p fb_delayed fb_d1 vdd vdd pmos_rvt nfin=1
* one fin, matched to the ref side
Nfb_delayed_n fb_delayed fb_d1 vss vss nmos_rvt nfin=1

* the hold latch clocks load only the ref side, so the fb side carries the same gates
* one fin, stands in for the hold latch's pmos clock
Nfb_dummy_p vdd fb_delayed vdd vdd pmos_rvt nfin=1
* one fin, stands in for the hold latch's nmos clock
Nfb_dummy_n vss fb_d1 vss vss nmos_rvt nfin=1

* fb sampled by the delayed ref edge
* one fin, input stage
Nfb_in_p fb_sample_m fb vdd vdd pmos_rvt nfin=1
* one fin, input stage
Nfb_clock_p fb_sample ref_delayed fb_sample_m vdd pmos_rvt nfin=1
* one fin, input stage
Nfb_in_n fb_sample fb vss vss nmos_rvt nfin=1
* one fin, precharge
Nfb_pre_p fb_eval ref_delayed vdd vdd pmos_rvt nfin=1
* one fin, evaluate stack
Nfb_eval_n fb_eval fb_sample fb_eval_m vss nmos_rvt nfin=1
* one fin, evaluate stack
Nfb_eval_clock_n fb_eval_m ref_delayed vss vss nmos_rvt nfin=1
* one fin, drives one nor input
Nfb_out_p fb_late fb_eval vdd vdd pmos_rvt nfin=1
* one fin, output stack
Nfb_out_clock_n fb_late ref_delayed fb_out_m vss nmos_rvt nfin=1
* one fin, output stack
Nfb_out_n fb_out_m fb_eval vss vss nmos_rvt nfin=1

* ref sampled by the delayed fb edge
* one fin, input stage
Nref_in_p ref_sample_m ref vdd vdd pmos_rvt nfin=1
* one fin, input stage
Nref_clock_p ref_sample fb_delayed ref_sample_m vdd pmos_rvt nfin=1
* one fin, input stage
Nref_in_n ref_sample ref vss vss nmos_rvt nfin=1
* one fin, precharge
Nref_pre_p ref_eval fb_delayed vdd vdd pmos_rvt nfin=1
* one fin, evaluate stack
Nref_eval_n ref_eval ref_sample ref_eval_m vss nmos_rvt nfin=1
* one fin, evaluate stack
Nref_eval_clock_n ref_eval_m fb_delayed vss vss nmos_rvt nfin=1
* one fin, drives one nor input
Nref_out_p ref_late ref_eval vdd vdd pmos_rvt nfin=1
* one fin, output stack
Nref_out_clock_n ref_late fb_delayed ref_out_m vss nmos_rvt nfin=1
* one fin, output stack
Nref_out_n ref_out_m ref_eval vss vss nmos_rvt nfin=1

* both inside
* two fins, plain nor
Nnor_a_p nor_m fb_late vdd vdd pmos_rvt nfin=2
* two fins, plain nor
Nnor_b_p in_window ref_late nor_m vdd pmos_rvt nfin=2
* one fin, plain nor
Nnor_a_n in_window fb_late vss vss nmos_rvt nfin=1
* one fin, plain nor
Nnor_b_n in_window ref_late vss vss nmos_rvt nfin=1

* hold for one reference cycle
* the hold latch is open only while ref_delayed is low, when the fb sample is steady,
* so a sample that is still resolving never reaches window.
* one fin, clocked inverter latch
Nhold_in_p hold_p in_window vdd vdd pmos_rvt nfin=1
* one fin, clocked inverter latch
Nhold_clock_p window_b ref_delayed hold_p vdd pmos_rvt nfin=1
* one fin, clocked inverter latch
Nhold_clock_n window_b ref_d1 hold_n vss nmos_rvt nfin=1
* one fin, clocked inverter latch
Nhold_in_n hold_n in_window vss vss nmos_rvt nfin=1

* output
* three fins, drives the synchronizer
Nwindow_p window window_b vdd vdd pmos_rvt nfin=3
* three fins, drives the synchronizer
Nwindow_n window window_b vss vss nmos_rvt nfin=3

* wire loads
Cref_d1 ref_d1 vss {cwire}
Cref_delayed ref_delayed vss {cwire}
Cfb_d1 fb_d1 vss {cwire}
Cfb_delayed fb_delayed vss {cwire}
Cfb_sample_m fb_sample_m vss {cwire}
Cfb_sample fb_sample vss {cwire}
Cfb_eval fb_eval vss {cwire}
Cfb_eval_m fb_eval_m vss {cwire}
Cfb_out_m fb_out_m vss {cwire}
Cfb_late fb_late vss {cwire}
Cref_sample_m ref_sample_m vss {cwire}
Cref_sample ref_sample vss {cwire}
Cref_eval ref_eval vss {cwire}
Cref_eval_m ref_eval_m vss {cwire}
Cref_out_m ref_out_m vss {cwire}
Cref_late ref_late vss {cwire}
Cnor_m nor_m vss {cwire}
Cin_window in_window vss {cwire}
Chold_p hold_p vss {cwire}
Chold_n hold_n vss {cwire}
Cwindow_b window_b vss {cwire}
Cwindow window vss {cwire}
.ends lock_detector
