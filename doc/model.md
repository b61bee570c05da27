# Loop model

The loop model in model/ is an event-driven C++ simulation of the analog loop around the Verilated logic. Every launched edge stays in flight until it leaves tap 8 after the delay D(band, vctrl) that held at its launch. The pfd is a state machine on the ordered reference and feedback edges, with its reset pulse and retimed enable. Each pfd event moves vctrl by (I_up t_up − I_dn t_dn)/C, and the Verilated logic is clocked on every fourth reference edge. The model can therefore pair edges wrongly and lock at 2T when the search is skipped, as the circuit would.

The codes that set the output edges are those of the eight trim registers, not the logic's staged codes. Each register starts at mid-code. The model schedules the fall of each trim line's output for every launched edge while apply is high or a line's synchronized apply is high, including edges launched up to three periods before apply rose. An odd line falls on its trimmed edge, n/8 of the line delay after the launch plus its edge offset, mismatch and trim step, and an even line falls half a reference period after its trimmed rise. At each fall the line's synchronized apply takes the value of apply, and a fall that finds it already high copies the line's staged code into its register. A line without launches never falls and so takes no code. The detector integrates with the codes in the registers, and a code taken while charge_selected or charge_mean is high is counted for the logic bench.

## Parameters

The model bench measures the blocks at one corner and writes a parameter file of lines `name = value ...`, with `#` starting a comment. Values are in SI units. A missing or unreadable key is an error. The bandwidth needs only the loop's part of the file (line, pump, pfd, holds, monitors and the logic's clock-to-output delay), so `model PARAMETERS bandwidth` reads that part alone, and `benches/model.sh loop` measures it without the trims, the output edges and the detector. The bandwidth bench runs that part at each corner, and the benches of supply and noise start from it.

| Key | Values | Meaning |
|---|---|---|
| corner | 1 word | corner name |
| vdd | 1 | supply (V) |
| vctrl_v | N, rising | control voltages of the tables below |
| window_v | 2 | slow and fast end of the control window |
| delay_band0_s to delay_band15_s | N | delay from the line input to tap 8 at each vctrl (the pfd sees fb − refs) |
| pump_up_a, pump_down_a | N | pump currents at each vctrl, with the line bias setting them |
| capacitor_f | 1 | capacitance on vctrl |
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

## Commands

`build/bin/model PARAMETERS COMMAND [OPTIONS]` prints figures as `name = number` and exits non-zero on any error.

| Command | What it runs | Figures |
|---|---|---|
| bandwidth | a small phase step in every band that holds lock at each end rate, without the search | bandwidth_min_mhz, bandwidth_max_mhz, gain_max |
| start | a cold start from reset at both end rates, band search and calibration included | lock_time_us, calibration_time_us, and each rate's figures |
| calibrate --rate GHZ --out FILE | a cold start at one rate | writes band, vctrl at lock and the eight codes in the trim registers to FILE |
| step --rate GHZ --band B --vctrl V --enable NS --out FILE | the loop from a preset, pfd enabled at NS, search skipped | writes the phase error of every reference cycle to FILE |
