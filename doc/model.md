# Loop model

The loop model in model/ is an event-driven C++ simulation of the analog loop around the Verilated logic. Every launched edge stays in flight until it reaches fb, moving through the line at the rate that the line's own control voltage v sets at each moment, so a change of vctrl acts on the stages ahead of an edge in flight as well as on later edges (Edges in flight). The pfd is a state machine on the ordered reference and feedback edges, with its reset pulse and retimed enable. Each pfd event moves vctrl by (I_up t_up − I_dn t_dn)/C, and the Verilated logic is clocked on every fourth reference edge. The model can therefore pair edges wrongly and lock at 2T when the search is skipped, as the circuit would.

The codes that set the output edges are those of the eight trim registers, not the logic's staged codes. Each register starts at mid-code. The model schedules the fall of each trim line's output for every launched edge while apply is high or a line's synchronized apply is high, including edges launched up to three periods before apply rose. An odd line falls on its trimmed edge, n/8 of the line delay after the launch plus its edge offset, mismatch and trim step, and an even line falls half a reference period after its trimmed rise. At each fall the line's synchronized apply takes the value of apply, and a fall that finds it already high copies the line's staged code into its register. A line without launches never falls and so takes no code. The detector integrates with the codes in the registers, and a code taken while charge_selected or charge_mean is high is counted for the logic bench.

## Parameters

The model bench measures the blocks at one corner and writes a parameter file of lines `name = value ...`, with `#` starting a comment. Values are in SI units. A missing or unreadable key is an error. The bandwidth needs only the loop's part of the file (line, pump, pfd, holds, monitors and the logic's clock-to-output delay), so `model PARAMETERS bandwidth` reads that part alone, and `benches/model.sh loop` measures it without the trims, the output edges and the detector. The bandwidth bench runs that part at each corner, and the benches of supply and noise start from it.

| Key | Values | Meaning |
|---|---|---|
| corner | 1 word | corner name |
| vdd | 1 | supply (V) |
| vctrl_v | N, rising | control voltages of the tables below |
| window_v | 2 | slow and fast end of the control window |
| delay_band0_s to delay_band15_s | N | delay from a launch to fb, less its copy's delay to refs, at each vctrl (the chain shifted to the whole line, Line tables) |
| pump_up_a, pump_down_a | N | pump currents at each vctrl, with the line bias setting them |
| capacitor_f | 1 | capacitance on vctrl |
| line_lag_s | 1 | time constant by which the line's control voltage follows vctrl (Edges in flight) |
| launch_lead_s | 1 | time from a reference rise to its copy at refs, the share of its flight that an edge has behind it when the pfd compares its reference (Edges in flight) |
| pfd_reset_s | 1 | overlap of up and down at zero phase error |
| pfd_offset_s | 1 | net pump charge at zero phase error over the pump current |
| race_threshold_s | 1 | fb − ref at which the race decision flips to late |
| lock_window_s | 1 | half-width of the lock detector's window |
| hold_fast_v, hold_slow_v | 1 each | hold levels |
| hold_tau_s | 1 | time constant of a hold |
| refmon_trip_s | 1 | time from the last reference edge to lost |
| trim_rise_s, trim_fall_s | 32 each | delay for each code from a tap-like ramp at the trim input (the 20 to 80% time of a chain tap at the 1.25 GHz lock point) to the combiner's set or clear gate, rising and falling output |
| edge_offset_s | 8 | offset of the output edge of taps 1 to 8, through trim at mid-code, combiner and buffer, from n/8 of the line delay, at the 1.25 GHz lock point, less the mean |
| detector_slope_v_per_s | 1 | integrated difference per second of one cycle's error, at the range that the logic sets at 5 GHz |
| detector_offset_v | 1 | input offset of integrator and comparator before the trim, after a low decision |
| detector_offset_after_high_v | 1 | the same after a high decision, which the comparator's latch still holds |
| offset_step_v | 1 | threshold change per offset trim code |
| detector_noise_v | 1 | rms noise of one decision |
| select_threshold_s | 4 | threshold of each select, in seconds of cycle error, measured with four equal cycles at 5 GHz |
| clock_to_output_s | 1 | delay from a clk_logic rise to the logic's outputs |

## Line tables

The delay tables are swept on a chain of two line stages with the bias, band buffers and tap loads of the whole line, because 176 points of the whole line would cost several times the chain's deck. The chain runs faster than the whole line. At ss, band 1 and 0.3045 V the chain gives 800 ps, one edge through the whole line 806.9 ps, and the whole line running at 1.25 GHz 810.8 ps (agree-1). Two offsets therefore shift the chain's table in the whole model.

| Offset | Deck | Applied to |
|---|---|---|
| whole-line offset, one for each band | whole, one rising edge through the whole line and its trim lines at 0.37 V in every band, with its fall half the chain's delay behind | that band's row |
| rate offset | edges, fb less refs of one launch with the whole line running at 1.25 GHz at the lock point of the shifted table, less the shifted table there | every row |

The rows are shifted and not scaled, because one point gives a level and not a slope. A scale steepens every row by its ratio and raises the bandwidth with it (at ff bandwidth_max is 81.55 MHz with scaled rows against 78.80 MHz on the chain's, agree-3). Only the rising edge is measured, because the pfd compares rising edges. The rate offset also carries the difference of the launch and copy paths, because the pfd compares fb with refs. It is measured in the lock band and given to every band. A band slower than the period cannot be measured at 1.25 GHz, because its pulses shrink along the line (in band 8 at ss tap 7 to tap 8 takes 117 ps against 172 ps from tap 0 to tap 1, agree-1), so every band gets one rising edge with no edge ahead of it in the line, and only the lock band runs at 1.25 GHz. The model bench prints line_whole_offset_min_ps, line_whole_offset_max_ps and line_rate_offset_ps. `benches/model.sh loop` has neither deck and keeps the chain's table.

## Edges in flight

An edge's flight runs from its reference rise to fb and lasts D(band, v) + launch_lead_s, where D is the table's delay from refs to fb. The pfd compares at refs, so at the model's reference event the new edge already has launch_lead_s of its flight behind it, and it reaches fb D later if v holds. Between events every edge in flight moves on by the elapsed time over its flight at the present v, in steps of at most 5 ps (or half the lag) while the pump or the line's control moves, so an edge takes a change of vctrl in the share of its flight still ahead of it. The line's control voltage v follows vctrl through one lag of time constant line_lag_s, exactly for a straight ramp of vctrl between events.

The lag deck steps vctrl by 5 mV both ways on the whole line at the chain's 1.25 GHz lock point, at eight leads from 2 to 90% of a period ahead of a reference rise, and measures every edge's delay from its reference rise to tap 8 and the time to refs. Each edge takes the share of every step that an even pace through its own delay and one lag give, and line_lag_s is the lag that fits the edges best. launch_lead_s is the median time from a reference rise to refs. The lag of about 50 ps also carries the line's uneven sensitivity along its length, because the launch gate and the sense buffer do not follow vctrl.

A compare's charge lands while the edge launched at that reference is in its first fifth, so that edge takes most of it and the next edge the rest. The loop is then of second order, e(n+2) = (1 − g f) e(n+1) − g (1 − f) e(n), with g the per-cycle gain and f the share that the edge in the line takes, and its dominant pole is faster than the 1 − g of a loop whose edges take all of a change at launch.

## Bandwidth

The bandwidth command locks the model in each band that holds an end rate inside the control window, with the pfd enabled once the first edge is in the line, and after 400 periods steps the line delay by 3 ps. The step moves the phase error away from zero, because a late fb's charge lands after the next launch and an early one's before it, and a response through zero would mix the two loops. The compares after the step are fitted by the loop response fit of tools/measure, and the bandwidth is −ln(p) f_ref/2π of its dominant pole p. The bench of the loop's part also measures the pump's currents with each device of the pump mirror (Npump in line_bias, and the reference diode, the up and replica sources and the two sinks in charge_pump) one sigma off in turn, prints the relative sigma of the mean pump current (pump_mirror_sigma_pct) and runs the bandwidth again with both pump currents four sigma low and four sigma high (bandwidth_mirror_low_mhz, bandwidth_mirror_high_mhz).

## Settling comparison

The loop bench runs the model's step from the transistor deck's preset band and vctrl, with the pfd enabled at the deck's 3.9 ns, and `measure compare` reads both phase-error trajectories. Each transistor cycle is paired with the model cycle within half a period of it. Only model cycles inside both runs are used. A model reference edge within half a period of the end of the model's run has its feedback edge past the end and is dropped, and the model's final value is taken over the same last ten cycles as the transistors'. step_mismatch_pct is the rms difference of the two responses, each less its final value, over the rms of the transistor response. The time constants are fitted from the first cycle after the enable, down to a tenth of the error there.

The deck's vctrl is not held at the preset before the enable. Its supply ramp pulls vctrl to 0.343 V at tt, 0.377 V at ss and 0.348 V at ff against presets of 0.350, 0.399 and 0.349 V (check-8), while the model starts at the preset.

## Commands

`build/bin/model PARAMETERS COMMAND [OPTIONS]` prints figures as `name = number` and exits non-zero on any error.

| Command | What it runs | Figures |
|---|---|---|
| bandwidth [--pump-scale S] | a step of 3 ps in the line delay in every band that holds lock at each end rate, without the search, away from zero phase error, and the loop response fit of tools/measure on the compares after it; S multiplies both pump currents | bandwidth_min_mhz, bandwidth_max_mhz from the dominant pole, and at the highest point the closed loop's bandwidth_3db_max_mhz, gain_max and flight_share_max |
| start | a cold start from reset at both end rates, band search and calibration included | lock_time_us, calibration_time_us, and each rate's figures |
| calibrate --rate GHZ --out FILE | a cold start at one rate | writes band, vctrl at lock and the eight codes in the trim registers to FILE |
| step --rate GHZ --band B --vctrl V --enable NS --out FILE | the loop from a preset, pfd enabled at NS, search skipped | writes the phase error of every reference cycle to FILE |
