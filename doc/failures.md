# Design failures

Each entry gives what failed, its cause and the fix. Runs are named by bench and corner.

## Behavioural loop, first closure

The first behavioural loop (benches/loop_behavioural.sp) enabled the flip-flop phase detector at 4.0 ns, on a reference rising edge. The edge was missed, the detector paired the next tap-8 edge with the following reference edge, and the pump drove down for most of a period, pulling vctrl 85 mV the wrong way before the loop recovered. The cause is the hazard of the design review's DR-01: an enable that changes while ref is high moves which edges are compared. The behavioural deck now raises the enable while ref is low, and in the transistor design the pfd retimes its enable with a latch that changes only while ref is low.

## Loop deck operating point

The first transistor loop deck asked ngspice for a DC operating point. Gmin and source stepping both failed, because dynamic latches, varactor channels and switched band capacitors leave nodes with no unique DC solution. Every deck with several such blocks now ramps the supply from 0 V and starts with `uic`, with only the pump capacitor preset.

## Loop run time

The first loop deck ran at about 15 minutes of CPU per nanosecond with the sparse solver. KLU, and an absolute current tolerance of 0.1 nA in place of 1 pA, brought the line alone from 9 to 2.4 Newton iterations per time point and the loop to about 63 s per nanosecond. Kit standard cells inside blocks cost several times more than plain transistors because their netlists carry extracted parasitics, so no block contains a kit cell. Kit cells appear only where the logic drives a block.

## Delay line

- Band capacitors on a switch alone left floating nodes and the operating point failed with four or more stages. A 10 Mohm bleed resistor on each capacitor node fixed it.
- An nmos-only band switch charged its capacitor only to vdd minus a threshold, and falls ran 30% faster than rises in band 15. Transmission gates fixed it.
- A 4-fin rvt pmos diode in line_bias put the input device's drain at 0.27 V, in triode, so the degeneration did nothing. 8-fin slvt diodes raised vbp to about 0.4 V.
- The plain V-to-I varied about 3.7:1 over the window, giving band spans of 1.46 to 1.55. A 25 kohm floor resistor cut them to 1.22 to 1.30.
- Stage 1, driven by the sharp launch edge, ran 11 to 27% faster than the stages fed by starved edges. That shortened the wrap cycle beyond the trim range (tap interval spread 60 ps in band 15 at tt).

## Trim line, combiner and output buffer

- Switched ideal capacitors gave a trim range 3.5 times larger at ss than at ff, which forced a step above 1 ps at ss. FinFET varactor loads spread about 1.2:1 and replaced them.
- A series nmos switch into a pmos gate load trimmed only the rising edge, because the switch cannot pass the top of the swing. Varactors whose channel is driven low, on both internal nodes, trim both edges.
- Varactors on mid and out sharing one floating channel coupled the two nodes with the bit off, leaving 1.7 ps of range. Each bit's channel is now driven to vdd or vss.
- A floating channel in the off state stopped the operating point converging at ff, and a 1-fin release pmos made the MSB step 1.3 ps. Release devices sized by bit weight fixed both.
- The combiner and buffer with an 8-fin pmos driver gave 47.8% duty at ss, the buffer's rising edge being about 12 ps slow. A 12-fin pmos driver, a 3-fin pmos input stage and a 3-fin nmos second trim stage brought every corner within 50 ± 0.5%.

## Pfd and charge pump

- With en high the pfd's idle state has no unique DC solution and Newton ended in NaN. The bench starts with `uic`.
- The en latch on ref slowed the ref edge by about 2.5 ps against fb. An identical dummy latch on fb fixed it. Both went when the latch moved to the raw reference (see Launch and race retiming).
- Driving each switch pair with a pass gate and an inverter gave -5 ps of net charge, because the down side broke before it made at turn-on and the up side at turn-off. One more inversion on the down side, so that each output switch leads its dummy, brought it to -0.4 ps at tt.
- A plain rvt reset delay gave 36.7 ps at ff and 69.9 ps at ss. An lvt reset path with two stages starved near threshold, whose current rises with temperature, gives 40.0 to 60.6 ps.
- With 8-fin, 40 nm current sources the up current fell 12% at the fast end at ss. 16 fins with 8-fin switches gives -5%.
- A single amplifier whose replica node was also the dummy node drove the down current wrong whenever one switch was held on. A matching amplifier on a separate replica branch and a follower for the dummy node fixed it.
- With twice the wire loads the reset pulse rose from 57.2 to 71.0 ps at ss, and the lock offset from 1.05 to 2.18 ps, because the reset path's seven stages ran on two-fin gates, whose own load is close to a wire load. The coincidence gate, both delay stages, the reset gate and the flops' reset devices are now twice as wide, with half the bias resistor and twice the kick capacitor. The pulse holds 41.7 to 50.7 ps with the estimated wire loads and 45.4 to 58.5 ps with twice them (pfd-2x-1). A further step, with the pulse-forming stages three to four times their first width and a quarter of the resistor, cut the wire term further but left ff at 32.4 ps, most likely because the starved fall, which carries the kick capacitor's compensation, became a smaller part of the pulse.

## Divider and detectors

- The first ref_monitor reset pmos (8 fins, 3-stage pulse) recharged the timer only to 0.59 V, so it tripped early. 16 fins and a 5-stage pulse at 40 nm fixed it.
- ref_monitor then tripped at 4.44 ns at tt, which scales past 6 ns at ss because the comparator delay is about 0.5 ns. A stronger comparator bias and a shorter timer brought tt to 3.96 ns and ss to 5.56 ns.
- The comparator bias of ref_monitor takes about 1.5 ns to start from power-up, which showed as false trips. The bench counts false trips from 3 ns.

## Cycle detector

- Built from kit cells, the detector's sequencer simulated at 146 s per ns. Plain static CMOS with clocked-inverter flops brought it to 27 s per ns.
- The first order of the mean windows put two windows in consecutive cycles for odd select, where they merged into one switching event and left a 3.4 mV (about 14 ps) offset. The order select + 2, 0, 1, 3 fixed it.
- An 11-gate carry into the phase counter missed the 200 ps cycle at ss, so the frame skipped a phase. The carry is now formed from the state bits beside the wrap.

## Second pass of the control blocks, pfd and line

- lock_detector with two 40 nm inverters per side put the threshold at 32 ps at tt and about 36 ps at ss. Default-length inverters put it at 24, 33 and 17 ps at tt, ss and ff.
- A race_detector dummy on fb sized to the fin count of the clock gates on ref left the decision 2 to 4 ps late, because the switching clock gates load ref more than their fins suggest. A 4 and 5-fin dummy centres it within 1 ps at every corner.
- The divider bench first read a ratio of 5.25, because clk_logic crossed mid-supply during the supply ramp. Its clock measurements start after reset is released.
- The pfd reset path with rvt starving devices at half the supply still spread from 40 to 61 ps, because the gates outside the starved stage took 37 ps at ss against 21 at ff. A faster reset path, with lvt starving devices biased below the point where their current stops falling with temperature, gives 45.6 to 52.1 ps. That held only at the corners (see Crossings).
- The larger output drivers needed for 16-fin pump switches moved the pfd's lock offset to about -4 ps at tt and -5.6 ps at ff. Cutting the pmos of the down-side inverter from 6 fins to 3 fixed it. The offset is sensitive to that inverter, so the pfd bench must be rerun whenever it or the pump switches change.
- At 120 uA the pump's up current fell 27% at the fast end at tt and 49% at ss with 16-fin sources and 8-fin switches. Doubling them exposed the matching amplifier's offset (4-fin mirror load, tail in triode, replica 28 mV off vctrl, 4.5% mismatch at ss). A 12-fin mirror load and a 16-fin input pair brought the mismatch to 0.93%.
- Started from a supply ramp with `uic`, the tie cells in the pump bench came up wrong (down current zero, hold levels 0.07 V). The pump has a DC operating point, so its bench runs from a steady supply.
- The latch pass devices of the new ref_buffer were first written with gate and source swapped, so the latched enable collapsed at the first ref rise and nothing launched.
- Line bench edges placed at 0.4 to 0.5 ns fell inside the start-up settling of the starved nodes at ss, which gave a 4.8% error between the short chain and the whole line. The edges moved to 0.9 and 1.0 ns.

## Loop runs at ss and ff

- In check-1 the ss loop was still settling in its last 20 reference cycles (lock error 6.4 ps), because its bandwidth is about a third of ff's. The ss run now lasts 44 ns.
- In check-1 the ff preset of 0.275 V gave a start error of 49.1 ps, just under the 50 ps the lock_start row asks for, because the preset came from the line bench's short chain, which reads about 5 mV off the whole line. The ff preset is now 0.265 V (59.7 ps).

## Control logic

- The first calibrator kept two whole snapshots of the codes for its settle test and came to 2873 cells, and its offset history started at 32 rather than at the result of zero calibration. Keeping one move record per code and round brought it to 1599 cells.
- Verilator flagged the reset as used both asynchronously and synchronously, because the lost latch also took reset as a synchronous clear. The clear register now resets to 1 and is held high during reset, so the latch no longer sees reset.
- Icarus rejects a conditional operator between enum values, and `before` is a SystemVerilog keyword. Both were rewritten.
- A round first took 37 logic cycles, with three states to step, re-centre and check after the last decision. 48 rounds then took 8.25 µs at a 0.875 GHz reference, over the 8 µs of the calibration-time row. The steps, the re-centring and the settle test now act on the edge that reads the last decision, so a round takes 34 cycles and the worst case from locked to cal_done is 1660 cycles (7.59 µs).
- Calibration seldom ends on settled codes. Stepping every closing rise code by the sign of its cycle's decision hands each long decision on to the next cycle, and in a replay of 400 noise-free cases with mismatch and offset the codes settled into limit cycles of period 4 (342 cases), 2, 3, 5 and 6. 360 cases ran to the 48-round end, with a peak period error of up to 2.5 trim steps. Counting only each code's own moves in the settle test, without the common moves of re-centring, changed nothing. Decision noise breaks the cycles (291 of 400 settle with 0.3 ps of noise). The round rule of the plan is kept, and the 48-round end is its fallback. A rule that steps alternate rise codes in alternate rounds settled 304 of 400 cases but left a larger period error.
- The rise codes now step by the difference of the decisions of the two cycles they separate. With the old settle test, which rejected only a code that moved the same way in two rounds, cycle errors of +0.5, +6.2, +0.5 and −7.2 steps at 0.70 ps a step ended after two rounds with 3.72 and 3.82 ps of period error at 1.25 and 0.875 GHz, because different codes move in successive rounds. In the statistic of 200 draws a corner that settle test left one draw at ss and three at ff with cal_done over two steps and the detector error (up to 4.73 ps). A code is now settled only when its net move over the last two rounds is zero, and the case ends after 9 rounds with 0.61 ps (rotation_ss).
- Keeping the rise codes' move record through rounds whose period decisions agree stopped ss calibrations from settling, and 178 of 200 ss draws of the statistic ran to the round limit. The logic bench's ss parameter set has an offset-trim step of 1.78 ps of a cycle, so once the cycles sat within one offset step the offset trim dithered and every round agreed, and the kept record of the last rise moves never cleared. Two agreeing rounds in a row now count as no rise move, because the offset then moved both ways with every rise code still. 189 of 200 ss draws settle.
- In the statistic 10, 11 and 18 of 200 draws at tt, ss and ff ended with cal_fail, mostly on a fall code, because the logic bench's parameter sets carried the trim tables of commit b5226ed (0.45 to 0.54 ps a code). Parameter sets regenerated by the model bench on the current circuits (0.95 to 1.3 ps a code on a tap edge) leave 2, 1 and 6 draws in cal_fail (logic-4). On the first such sets (run regen), in every one of them fall 3 (tap 1) runs to code 31 in 15 to 17 rounds, because the wrap cycle's high phase, from rise 3 (tap 8) to fall 3, starts far short. Tap 1's own edge offset at the lock point is −3.6 to −4.3 ps at the three corners, and in these draws the stage spread puts tap 1 up to 6.8 ps earlier still against tap 8, which the loop holds to the reference. In draw 66 at tt, traced round by round in a copy of the logic bench, that high phase was 89.5 ps of a 200 ps cycle after the first round and had risen only to 98.5 ps when the code reached 31. This is the wrap cycle's duty budget that the design review notes after RR-05, and it is not fixed.
- A staging register that pulses apply only once for each change leaves codes written with the launch disabled out of the trim registers, because each register is clocked by its own line's edges. With the repeat removed, the manual-codes case of the logic bench fails at every corner. apply is raised again with the same codes once en has been high through a whole pulse.

## Loop model

- The model first let the pfd enable act at the reference rise. It then missed a feedback edge that arrived just before that rise, paired each reference edge with its own launch and pumped vctrl to a rail. The enable latch is transparent while the reference is low, so the enables now act at the reference fall, or at once while the reference is low.
- Pairing each feedback edge with the pending reference rise placed early edges a period late in the lock detector model, and the window never set. Clearing the window when a period passed without an edge then dropped lock whenever the error crossed zero during drift. The lock detector model now pairs by sign-aware nearest edge and clears only after a period plus the window without one.
- A phase step of the reference gives no decay in a DLL, because the launch moves with the reference. The bandwidth step is made in the line delay.
- ref_monitor missed its trip at ss and ff through rounding in `t − last < trip`, so locked never fell. The test is now `t < last + trip`.
- Register writes in the first clk_logic cycles were lost in the reset synchronizer. The logic bench writes after four clocks.
- Verilator 5.046 with public signals hangs in its scope teardown when one model is destroyed while another exists. The logic bench keeps one model alive at a time.
- The bench's check of the code protocol first saw every case's codes change from 0 to 16 on the first clock with apply low. Verilator starts every flop at zero and sees no edge on an asynchronous reset that is low from the start. The Verilated logic is now clocked once in reset when it is built.

## Launch and race retiming

- The launch and race sweep (benches/race_sweep.sh) reported late even at T = 1.1 D at tt, ss, ff and three of the four crossings, with the flip about 95 ps from D = T. race_detector's arm latch was transparent while its ref input was low, and that input is refs, the sensed gate copy, which lags the raw reference by 144 to 156 ps. An arm that the logic changed 65 to 150 ps after the reference rise passed in the same cycle, so the detector took the edge before the launch as the launching edge. The pfd's enable latch had the same hazard, which pairs a reference edge with the edge launched in its own period and drives vctrl to a rail. Both latches are now clocked by the raw reference, as the launch gate's is.

## Duty cycle with the model's codes

- The first loop runs with codes from the model's calibration gave duty cycles of 44.9 to 46.5% at ss, under the 46.5% of the duty_low row, where mid-code had given about 47.5%. The model took each output edge as n/8 of the line delay plus its trim delay and a combiner skew, all measured with sharp test edges, and so saw high phases about 1.5 ps long at ss where the transistors give them 4 to 5 ps short. A transistor run of the line at the 1.25 GHz lock point at ss showed why: the slow edges of the starved taps pass the trim lines' rising outputs 5.2 ps later than their falling ones, against 3.2 ps of alternation the other way between falling- and rising-output stages. The model bench now measures the offset of every output edge on the line at its lock point, through the trims at mid-code, the combiner and the buffer, and the model places each edge from that offset and the trim step of its code.

## Crossings

- The pfd reset pulse was 146.7 ps at slow-cold and 36.9 ps at fast-hot. Its starved stage was biased near threshold by a resistor divider and relied on slow transistors coming with heat, as at the three corners, while at the crossings process and temperature push the same way. A divider at half the supply gave 38.7 to 72.2 ps, because in moderate inversion the stage follows process like the gates around it. A resistor-set mirror without a kick gave 51.6 to 72.3 ps, following the passives instead. The reset delay is now a plain inverter and an inverter whose fall is starved from a resistor-set mirror, with a 0.35 fF kick from the first stage, and gives 44.8 to 57.2 ps at every corner and crossing. A 0.5 fF kick left the starved node near the reset gate's threshold and lengthened the pulse to 66 ps at tt.
- The line bench failed at slow-cold, because its fixed stop time (1300 + 40 band ps) and 800 ps measurement delay cut off the edges. A probe of each case now sets the edge and every stop time, and each point checks that the chain and taps have settled.
- At fast-hot the slowest band ended at 1082 ps, short of the 1143 ps of 3.5 GHz. Passives at ±20% on both R and C spread the delay 2.25:1 between crossings. The fixed load went from 2.8 to 1.9 fF, the band capacitors grew, and a 29 kΩ floor widened each band's span.
- The band steps were uneven, because a fixed parasitic per switch pair made the bit weights about 1 : 1.8 : 3.4 : 6.5, and the step from band 7 to 8 was near zero. Binary switch fins with each capacitor 0.1 fF under its weight fixed the steps, and bit 0 went down to 0.31 fF for the overlap of ss with passives 0.8.
- The first threshold-referenced hold level moved 14 mV over the supply range and rose with temperature. Longer devices, an rvt to slvt density ratio of 0.77, a cascode on the slvt device and degenerated mirrors brought it to 4 to 8 mV with a small negative slope. Its start-up path stayed on at FF, 125 °C and 0.735 V and lifted the level to 0.472 V until an 8-fin pull-down held the start node low.
- rvt hold switches settled in 8.3 ns at slow-cold, over the 6 ns that the 30 ns wait of the logic allows. 4-fin lvt switches give 5.7 ns. 8 fins stopped the operating point converging at ff.
- The test level first sat 2.9 to 3.4% in delay from the fast end, and the logic bench's sweep with +3% drift put vctrl past the window's end at one point at ss, since the static phase error took the rest of the margin. An 8.07 kΩ level resistor in place of 8.17 kΩ moved it to 3.6 to 4.1%.
- The pump bench finds no operating point at ff with passives 1.2. A .nodeset of 0.3 V on the reference gates converges there but stops slow-cold, so the deck carries none (pending).

## Model bench

- The comparator's threshold moves with its previous decision, by 3.2 mV at tt, 5.1 mV at ss and 45.7 mV at ff at offset code 32, most likely because the held-decision latch loads its two nodes unequally. It also moves with the strobe's edge rate and with the cell that drives the offset bits. The model takes the mean of both thresholds, and the detector_short miss at ss is probably the same effect.
- The offset trim is far from linear (about +10, −15 and −80 mV at codes 0, 32 and 63 at tt), so the model's step comes from codes 24 to 40.
- trap rang in the StrongARM latch at 1 ps steps and gave random decisions near the threshold, so the comparator deck uses gear. Operating points failed at ff and −40 °C in decks with kit cells until they carried rshunt = 1e10, and the sweep and hold decks stalled at a 10 ps step at ff and retry at half the step.

## Mismatch bench

- At the nominal lock point the extreme seeds were far from lock (one seed 110 ps slow at tt), because mismatch in line_bias moves the whole line by 0.92 to 1.18 times. Taps of two launches fell 4 ps apart and the combiner dropped pulses. Each seed now runs the line alone first, scales the model's delay tables by its own delay and gets its own band and vctrl by the model bench's rule.
- Measure results named refs and fb hid the node vectors of the same names, so later measures failed out of interval. They were renamed.
- `echo $&x` keeps six digits, which is 0.01 ps at nanosecond times. Every time is printed relative to tap 0.
- A seed's run took 92 s at a 1 ps largest step. At 2.5 ps it agrees with a 0.5 ps run within 0.06 ps (5 ps erred by 0.36 ps).
- No seed calibrated in mismatch-1 (runs/mismatch.md). Stage delays spread by about ±13 ps around 100 ps, so edge offsets before calibration reach ±21 ps against about 17 ps of trim range. The starving devices have 8 and 9 fins and are starved deeply, and the trim lines use 1- to 3-fin devices.
- With one seed's codes the model predicted 0.75 ps of period error and the transistors gave 6.8 ps with every offset reversed in sign. On the line's slow tap edges the trim step is 0.67 to 0.9 ps a code, where the model bench's trim tables, measured with a sharp test input, give 0.53 to 0.56 ps.
- When the model took a comparator offset after each previous decision, the parameter hand-off (benches/model/params.py) reused the name of the two offsets for the edge offsets, so detector_offset_v and detector_offset_after_high_v were written with the first two edge offsets, a few picoseconds read as volts. Every model run since then calibrated with a detector of no offset and no memory, the mismatch bench's codes included. The offsets now have their own name, a test holds the comparator's offsets and the edge offsets apart in the written file, and the mismatch bench recomputes every detector parameter from the model bench's detector and comparator logs and stops when the file differs.
- On its own clock at mid-code, with every device of the detector and the output buffer carrying seed 1's mismatch, the zero-calibration search at ss ended at code 0, an end of the offset trim, and the seed then decided a cycle 1.87 ps long as short (mism-3). The detector's own mismatch bench varies only the integrator and comparator. Not mended. Whether the window circuits' mismatch or the integrator's takes the difference past the trim's ±5.9 mV is not yet known. In the same run every duty decision of seeds 1 and 2 was 1, as RV-01 describes.
- The first detector decks on the seeds' clocks started every seed's bias and integrator from the nominal resting levels. The bias of a seed with mismatch settles to its own level over tens of ns on the 2 pF bias capacitor, and the drift between the two frames of the zero-calibration slot read as an offset: the searches of seeds 1 to 4 ended at codes 0, 60, 36 and 57 (mism-1 in runs/mismatch.md). Each seed now starts from resting levels found with its own mismatch.

## Logic flow

- `report_units > file` stopped the timing session (STA-0564), because that command takes no redirection. Each report is written between `sta::redirect_file_begin` and `sta::redirect_file_end`.
- The flow's own final report mixes the slow and fast corners (17.78 ps of fast hold slack where a session with the fast library alone gives 19.48 ps), so the bench times each corner in its own session on the routed database.
- The first layout picture was black, because the last argument of `save_image_with_options` selects monochrome.

## Even and odd edges at ss

- At ss the model bench's edge offsets alternated between odd and even taps by 4.6 ps, the fall codes sat 6 to 8 steps above mid-code, two calibration cases of the logic bench ended at codes 28 and 29, and the loop's duty cycle reached 52.4 to 53.3%. Three causes added up. The trim lines' rvt first inverter sampled the slow tap ramps (about 110 ps from 20 to 80%) with a threshold 6 mV above mid-supply at ss and 9 mV below at ff, which delayed the rising outputs by 5.2 ps at ss. The starved stages' falls ran slow at ss and fast at ff. The output buffer did not swing fully at 5 GHz at ss, so each edge depended on the pulse before it. The trim input is now an lvt pair with a 22 nm nmos, whose threshold drift cancels the stage's, and the output buffer is twice as strong, with a 2-fin pmos on outb. The alternation is now −0.63, +0.37 and −0.58 ps at tt, ss and ff, the ss fall codes sit at 14 to 18, and the ss loop's duty cycle is 49.0 to 50.0% (run of the loop bench at ss on these circuits, outside CI).
- An slvt pair at the trim input was flat over the corners but 4.2 ps off. A stronger second trim stage cut the fall range to 8.9 to 11.7 ps, under the 12 ps of trim_range. Changes of the second stage's or the buffer's ratio, or a longer nmos, moved ss about 1.5 times as far as tt and ff.
- The lvt input slows the line by about 0.4% at the lock point, which the trim stand-ins of the delay line, the line bench's chain and the model bench's chain did not see while they stayed rvt. The ss loop's start error rose from 66.0 to 69.4 ps against the model's 54.5 ps, and model_agreement at ss rose from 14.6 to 18.8%.

## Code steps under an edge

- A first stepping-code bench (codes from divider-clocked kit flops toggling every trim line between 15 and 16 each logic cycle, on the line at its 1.25 GHz lock point) moved one output cycle by 20.2 trim steps (17.2 ps) at ss and 1.65 steps (1.37 ps) at ff, against the one step of DR-08. The trim line's code latch stays open through the whole low phase of its input. A code change shortly before a rising tap edge is still settling when the edge comes, and a change just after the edge starts is partly latched into the following fall: a single trim line with a 40 ps input edge moved its rise up to 7.3 ps early and 2.2 ps late at ss. The eight lines' edges are 100 ps apart, so no timing of the logic's updates avoids them all. A short latch window right after the falling edge, or thermometer-coded loads that switch one unit a step, would remove it. Not fixed.
- Forty kit flops, one for each code bit, ran at about 100 s per simulated nanosecond at ss, so the first bench shares one flop a bit among the eight lines, each bit with its own route load.

## Noise and supply benches

- Kicks of a few fC were far from small, because a starved tap moves about 54 ps per fC. The noise bench kicks starved and trim nodes with 0.02 fC, gates and clk_out with 0.05 to 0.2 fC and vctrl with 0.5 fC, and checks linearity with one kick at twice the charge (ratio 1.997).
- Trim kicks seemed to reach far down the line with alternating sign, because at ss the old output buffer swung only 0.05 to 0.58 V at 5 GHz and each clk_out edge moved the next by −0.40 of its own shift. Edge shifts are reduced to each edge's own part before the kicks are separated.
- Some .noise spectra rise towards 1 GHz, so the white level of each source is the minimum between 100 MHz and 1 GHz.
- The supply bench's line sat 22 ps slow at the model's lock point, because its deck puts {cwire} on the taps and sensed edges, which the model bench's chain and the loop deck do not. A probe run and the model's delay slope now move the start vctrl.
- Fitting a straight edge grid over two ripple periods read 2.25 ps for a 2.00 ps sine, because part of the ripple went into the mean period. The 50 MHz sine and cosine are fitted together with the grid.
- Supply jitter is 9.5 to 10.6 ps peak-to-peak at tt and ss against the 3 ps stretch row. The starved line's delay follows its supply, and 50 MHz lies above the loop bandwidth. Not fixed; a supply-tracking or regulated line bias would be needed.

## Line against mismatch

- A delay stage sixteen times wider at the same current density came out 7 to 11% faster, because the wire loads and the tap loads did not scale with it. The fixed load is 36.8 fF and each band capacitor carries 2.25 fF more than sixteen times its old value, which matches the old delays within 1% in bands 0, 1, 7 and 15 at tt.
- The 16-fin band buffers that now drive the switch gates moved the rise and fall balance by −1.7 ps a stage in band 7 at tt. The starving pmos has 141 fins instead of 144.
- With line_bias sixteen times wide the model bench's pump deck found no operating point at ff and −40 °C. The bias is eight times wide and feeds the stages through a 2:1 mirror. The line bench's hold deck then found no operating point at ff with KLU and runs on the default solver.
- The trim tables came out non-monotonic (code 16 faster than 15), because the 1-fin latch takes two to three periods to charge the gates of the five-times wider load devices from zero. Every deck that measures trims starts the hold nodes at their codes.
- The model's trim step was 20 to 25% under the transistors' on real tap edges, because the first combiner gate slows with the trimmed edge. The trim tables now run from a tap-like ramp to that gate, which closes about half the gap.
- With the wider line and the pump mirror of 20 fins the model's bandwidth at ff rose to 81.05 MHz against 80. The pump mirror has 19 fins, which gave 75.4 MHz at ff in a model bench run.

## Cycle detector, second design

- At ff a 0.3 ps long cycle read short, because the zero-calibration slot stalled at a 5 ps step and reran at 2.5 ps while the period slots ran at 5 ps. At 5 ps one slot's difference was 1.2 mV off a 1 ps reference run. Every slot deck of a bench now shares one largest step of 2.5 ps.
- With 200 fF on nbias the integrator's bias took about 3 ns to recover from each window, so each window's current depended on the windows before it (0.2 mV between modes at tt, 1.3 mV between a start after 4 and after 84 lead cycles). Cbias is 2 pF, and every slot deck starts from the integrator's resting levels.
- The model bench's comparator deck, with 40 fF inputs at range 1, sat at 0.47 V at tt, where the kickback of the 384-fin pmos pair lifted the inputs to 0.51 V and the latch did not decide. The deck now loads the comparator with a resting integrator at the logic's range.
- The duty decisions are stuck. Two half-cycle windows per frame leave the capacitors only 60 to 77 mV below vdd, where the pmos pair hardly conducts, and the difference crosses zero 5 to 35 ps of high minus low away from 50% duty. Boost, a new output of cycle_window decoded from the latched mode like the window controls, was built to switch on three more units of every range leg in cycle_integrator in duty mode. The decisions still stuck, for the three causes below (runs/detector.md, detector-2), and the duty bench took 1240 to 2201 s of CPU a corner, so boost was taken out of the circuits again. Not fixed.
- Four times the range current does not pass the shared path at low levels. In duty mode the 16-fin window switch and the 12-fin pass gates starve the legs below 0.54 V at ss and 0.43 V at tt, against 0.25 and 0.19 V at the range current. Wider ones disturbed the period slots at ss. With a 64-fin switch and 48-fin pass gates, zero calibration's difference sat 1.1 mV off the period slots' with equal cycles, because an off 48-fin pmos pass gate leaks 39 nA into the held capacitor at ss. With 96-fin nmos and 12-fin pmos pass gates it sat 1.9 mV off the other way, for a reason not found. A 32-fin switch with a 48-fin nmos beside each pass gate, held off outside duty mode, still read the 0.3 ps long cycle as short at ss. The shared path keeps its period-mode sizes.
- Half-cycle windows are cut short. Between windows the switch's source sits a threshold below vdd, so the switch conducts only near the top of the window gate's rise, and the open path (flop, inverter and stacked pmos) is about 30 ps slower than the close path. In the trial with the 32-fin switch and a window gate of twice the drive, a duty window of 100 ps at tt was 61 to 77 ps wide at half swing and took 56 mV instead of about 120 mV. Not fixed.
- The window clocks do not match clk_out. With an exact 50% clock at 5 GHz, clk_outb rises 6.3, 13.4 and 2.2 ps before clk_out falls at tt, ss and ff, and clk_out's slower edge (20 fF of serializer) reaches the window flops later, so the windows read the high phase 16.8, 30.3 and 8.7 ps shorter than clk_out's own. A decision on half a percent of duty needs this below about 1 ps. Not fixed: output_buffer needs a complement matched to clk_out in delay and edge rate, or the detector a window scheme that does not rest on two paths.
- With three cycles of precharge before each duty case, the sides started a case up to 8.3 mV apart at ss, because the precharge settles with a time constant of about 0.27 ns there. The duty bench now precharges for eight cycles.
- The decision on equal cycles followed the last decision. The logic keeps the strobe high through the precharge and drops it as the next integration starts, and the comparator cleared its pair, tail and latch only at that fall, after the precharge had let go of the capacitors. The clear took both capacitors 60 to 71 mV down through the 384-fin pair, and one side 8.1 mV further according to the latch's last state, so at ff four equal cycles read +6.92 mV after a low decision and −7.63 mV after a high one, 9.5 ps of one cycle apart, where the benches, which strobe an idle comparator, read −0.32 mV (runs/detector.md, detector-3). The comparator now ends its own decision once exactly one sense node is low, so its clear and the plates' fall land while the strobe is high, before the precharge, and the strobe's late fall moves nothing. Both histories then read −0.369 mV (detector-4). The detector benches decide the long and short cycles after each previous decision.
- The threshold shift of 3.2 to 45.7 mV and the bent trim recorded under Model bench belong to the first comparator. The built comparator's deck gives the same threshold at code 32 after either decision and +6.22 and −6.25 mV at codes 0 and 63 at ff (detector-3), so the model's step now comes from codes 0 and 63 and the model carries the offset after each decision.
- At ss and 3.5 GHz, after the fix, the 0.3 ps long cycle on select 1 read short after either previous decision (detector-7). The search ends on the highest code that still decides low, so it leaves the comparator's threshold between zero and one trim step above zero calibration's difference, never below it, and select 1's slot sat 0.167 ps of its own threshold away from that difference. With a mean step of 0.192 ps at that rate (0.185 mV at 0.963 mV/ps) the two reach 0.36 ps, and the search that ran left more than the 0.128 mV by which the long slot cleared zero calibration's difference. The step cannot simply shrink, because the six-bit trim must span four times the comparator's offset sigma, 1.36 mV at ss, of which the pair gives 1.09 mV and the latch 0.82 mV (slow-1). Not fixed.
- A comparator with its pair, tail, latch and clears twice as wide brought the sigma to 0.96 mV at ss (slow-3), and with a 22 aF trim unit (a mean step of 0.125 mV, 4.1 sigma of range) it read the long cycle long at ss and 3.5 GHz (slow-4). At tt it failed: the tail's rise through the 768-fin pair lifted both floating inputs by about 90 mV, to 0.47 V with vdd at 0.7 V, where the pair hardly conducts, and the decision was still between the rails 380 ps after the strobe. The comparator went back to its 384-fin pair and 31 aF unit. A wider pair needs a tail that does not start from ground, or inputs that do not float during the decision. Even then a full step and select 1's threshold would fill the 0.3 ps to within 0.004 ps, so lasting margin needs a search that ends half a step lower, a seventh trim bit, or a smaller select 1 threshold in cycle_window.

## Code latch window

- A latch window that opens when the trim output has fallen and shuts about 80 to 160 ps later (long-channel inverters after the replica) kept every static delay within 0.19 ps of the old latch, but moved one output cycle by 11.5 steps at tt, ss and ff in the stepping-code bench, against 19.9, 1.63 and 1.57 steps with the old latch. The eight lines' windows shut T/8 apart, so one of them always shuts while the bits of a binary code are changing, and the mixed code then lasts a whole period. Bit 4's hold node, with sixteen times bit 0's gate load behind the same 1-fin gate, also settles last. Not adopted. The codes need retiming to one safe instant of the line, or loads that change one unit a step.
- A first window of three inverters at 40 nm lasted 3 to 5 ps at ss, because out lags midb under the varactor load. The window inverters are 200 nm long.
- The codes are now retimed to one instant of each line (RV-03, RR-02). The logic writes new codes into a staging register and raises apply a logic cycle later, for one logic cycle. Each line's trim_register synchronizes apply with a flop on the fall of the line's own output, and its five bits take the staged code at the next fall, through latches that are open only while that output is low and the synchronized apply is high. Drivers of 1 to 16 fins settle the switch gates about 100 ps after the fall at ss, a quarter period before the next input edge. The latch, its enable logic and the leak resistors left trim_line. trim_step-5 moved one output cycle by at most 1.0005 steps at ss and 0.983 at ff over 1.25 and 0.875 GHz, against 15.3 and 16.1 with the latch, and every line took each change within 103 ps of its output's fall at ss. The cycle that spans the seam of a change, between the last line still at the old code and the first at the new one, moves by about one step by construction. At ss and 1.25 GHz its late edge ran about 3% past its held step, which put the figure over the limit of one step, most likely because a line's own step is larger than the held step, in which the changed input loads of the upstream lines pull its tap slightly early (runs/trim_step.md). Not fixed.
- With the latch gone the static-code decks drive thousands of switch-gate fins straight from their tie cells, which take nanoseconds to charge them from zero, so those decks start the code nets at their levels, and each of them loads its trim outputs with the two fins of the register's clock input.
- The stepping-code bench needs three logic cycles for every change under the protocol, and the line, eight trim lines with their registers, combiner and buffer run at about 65 s of CPU a simulated nanosecond at ss. Eight arrivals with two changes each way at both rates would take about 750 ns a corner, so the bench runs two changes a rate (four arrivals a corner) in 4518 s at ss and 4770 s of CPU, over its 15-minute budget.
- The seam of a change is not moved by the upstream lines' loads, which shift a tap by at most 0.009 ps (trim_step-6). The output buffer moves each output edge by about 4% of any move of the edge before it, because its 20 fF serializer node has not settled within a 100 ps half cycle at ss. With the codes held both edges of a high phase move, and this memory takes about 0.03 ps off a fall's step. At a seam one edge moves alone, by its whole step, so the phase that spans it moves by about 0.035 ps more than the held step. Where the seam puts a rise of the new code after a fall of the old and that rise has the largest step (about 1.1 ps at ss and 1.25 GHz), the cycle moves by about 1.03 steps, as in trim_step-5. In scratch decks a drive stage of twice the fins with an input stage three times as wide cut the memory from 0.035 to 0.003 ps. The fix belongs in output_buffer, whose benches (combiner load, duty, detector complement) would then have to be rerun. Not fixed.
- The stepping-code bench now runs in the signoff configuration. It drives the core's ports apply, rstb and the staged codes from sources at the protocol's shortest cadence in place of the logic's kit flops, measures a held window before every take, so the first take after reset is a measured change, and places the output crossings on a cubic through the points around them. Each change still takes three logic cycles, so the bench runs two changes a rate, not the eight arrivals with two changes each way.
- The first runs of that bench stopped at 1.25 GHz (trim_step-7), because the held window of the reset code started 2.1 ns into the run, where the line's start from the supply ramp still moved one output cycle by 0.22 ps at ss and 0.15 ps at ff. The window now starts four periods after the reference's first rise.
- The pwl sources of apply and the staged codes moved output cycles by up to 0.27 ps at ff at a 4 ps step, at every corner of the sources and nowhere else, so trim_step-8 stopped on an unsettled held window. ngspice cuts its step and restarts its integration at each breakpoint, which most likely moved the edges in flight, while the reference's breakpoints fall at the same phase every period and move nothing. The sources are now behavioural tanh edges with no breakpoints, and the held windows at ff then repeat within 0.003 ps (trim_step-9).
- At ff a 3 or 4 ps largest time step moved the static 15 to 16 output steps by up to 0.24 ps against a 1 ps run (trim_step-6), and trim_step-9 at 4 ps gave a largest step of 1.23 ps where trim_step-5 at 1 ps gave 1.00. The bench runs at 2 ps at ff, which stays within 0.014 ps, and at 4 ps at ss, which stays within 0.007 ps.
- The largest step of the stepping-code bench at ss came to 1.100 ps with two changes at 1.25 GHz (trim_step-10) and 1.061 ps with eight (trim_step-11). The line's phase drifts by 0.26 ps over 70 ns at ss, not linearly, and interpolation between the held windows on either side removes only part of it, so the figure's resolution at ss is about 0.04 steps. Output edges referred to fb, which drifts with the line and moves by only 0.009 ps with the codes, would remove it. Not built.

## Bench plumbing

- A bench load on the pfd's up and dn nets counted the wire load twice, because every block already loads its own outputs, and moved the pfd lock offset at tt from −0.52 to −1.47 ps. Benches load only the nets that their own sources, resistors and kit cells drive.
- Bash reads a script while it runs it, so an edit of model.sh during a run stopped the run with a syntax error.
- signoff sim refuses a second run of a bench while the first holds its output folder, so a second corner of the same bench runs at the same time only with its own --out folder.
- The transistor loop needs the model's trim codes, so it cannot start before the model unless it starts on preset codes. It now starts on the codes of the last calibration and is stopped and run again when the model's codes differ.

## Loop and noise benches on the wider line

- The noise bench stopped at ss, because its 100 nA pulse on vbn moved launch 10's last edge by only 89 fs once line_bias was eight times wider and the stages sixteen times. The pulse is 800 nA, and the line stages and trim lines take kicks of 0.32 and 0.1 fC, sized as before for shifts near 1 ps. rj_ps is 0.233 ps at ss with them (runs/design-6.md).
- At ss the loop run started 41.3 ps from lock against the 50 ps of lock_start (check-6), because its preset vctrl came from the model's delay tables, and the model bench's two-stage chain now runs 10 to 13 ps faster than the whole line at the lock point. The preset is 0.399 V, about 65 ps fast by the tables.
- The same offset put model_agreement at 71.7% at ss in check-6 (18.6% at tt, 13.0% at ff), although the settling time constants agree within 5% (7.94 ns on transistors, 8.36 ns in the model): the model starts about 20 ps further from its own lock point than the transistors do. The chain deck needs the whole line's bias environment, or a one-point correction of the delay tables from the model bench's own deck of the whole line. The tables are now scaled to the whole line (Model agreement).
- check-6 lost every mismatch row, because the mismatch bench stopped on a missing helper: the change that moved its shared helpers into benches/common.sh also cut the trim lines' hold-level helper, which sat between them, and the bench ran only before that change. The helper is back, and a deck built by the bench's own functions passes its code and hold-level checks; the bench itself was not rerun before the stop.

## Benches after the trim registers

- With the trim registers in, the noise bench gave rj_ps of 8.7e9 at ss, all of it from the trim lines (check-7). Its .noise deck of a trim line's output stage had gained the register's 1-fin clock input on the output, and one bias point of that deck gave a flat 7.08 in place of about 2.6e-12, so that point's sensitivity times its noise swamped every other source. The deck's output stage is back without the dummy clock input, whose load on the output is a small part of the varactors', and the bench gave 0.232 ps at ss again (noise-fix-1 in runs/design-7.md). The transient decks keep the dummy.
- The stepping-code bench with the trim registers took 75 to 80 minutes of CPU a corner, so it left the signoff configuration for make trim-step (runs/trim_step.md). It is back in a shorter form (see Code latch window).

## Doubled wire loads

- With twice the wire loads at ss the model bench stopped in two decks before any circuit figure was lost: the lock-window deck's copies drifted only to 41 ps, and the trim deck's slowest fall codes reached the combiner after its 1.3 ns run ended. The decks now run to 65 ps and 1.5 ns, which leaves every figure with the estimated loads as it was (deck-length-1, runs/design-8.md).
- The lock detector's window is set by two one-fin inverters a side, whose load is largely the wire's. With twice the wire loads at ss its half-width grows from about 33.5 to about 48.5 ps, so a 40 ps phase error still reads as inside and the lockdet bench finds no edge of the window in its sweep (runs/wires2x.md). Not mended. The window delay needs devices whose own load dominates the wire's.
- The cycle detector's window sequence fails at ss and 5 GHz with twice the wire loads: in the mean frame of a period slot one window opens 600 ps after the one before, in place of 800 ps, and another integrates on neither capacitor, so the detector bench and every model bench at ss stop with "four windows a side expected, 6 and 3 found". At 3.5 GHz it decides a 0.3 ps long cycle short at ss, and at ff the zero calibration's search ends at code 0 while its flops hold 32. Neither is mended, so the loop, mismatch and model rows at ss have no figure with twice the wire loads (runs/wires2x.md).

## Recovery modes

- With the hold levels held at 0 V for the first 2 µs, the search picked a band that could not reach the period, because every band reads slower at 0 V. At ss and 1 GHz band 1 closed 14 ps early at 0 V, and the pump drove vctrl up to 0.067 V, where the up current at the rail outweighs the down current and the loop settled 29.5 ps early, inside the 33.5 ps window, so locked rose and calibration ended in cal_fail. At tt and ff the loop locked 1.6 µs after reset, once the lock timeout had moved it to the next band, which at tt reaches 1 ns only with vctrl under the window. Every band the loop closes on, the next band after a lock timeout and a manual band included, must now read late at the slow level as well as early at the test level, so both starts end in no_band and a retry finds the band once the levels are up. The extra test costs 29 logic cycles of lock time (0.26 µs in place of 0.17 µs at 1.25 GHz). The model's band tables leave the slow level at least 3.7% (ss, bands 1 and 2) above the test level of the next band, so a correct search always passes it.
- The stuck-vctrl case now relocks through a retry. The search after the loss runs while vctrl is still forced to 0 V, so the chosen band fails at the slow level and no_band is set, and the retry 256 cycles later locks. Without retries the case fails at tt and ff.
- A manual band on the second harmonic, the preset of the harmonic_preset cases, is now refused at the test level. Those cases reach their 2T start by a race detector forced to read early at the test level and late at the slow level until the search from 2T begins.

## Duty decisions on the matched complement

- The window clocks read the input's high phase, not clk_out's. The complement of output_buffer is now a pass gate in place of the input inverter, a cross-coupled pair on the input stage and a quarter-scale copy of the drive into 5 fF, and outb's delay from the input's fall matches clk_out's from the input's rise within 0.2 to 0.7 ps at tt, ss and ff (runs/detector.md, complement trials). clk_out's own fall is 0.49, 2.25 and −0.67 ps later than that at tt, ss and ff, so the windows read clk_out's high phase up to 1.79 ps (0.9% at 5 GHz) off at ss. outb's rise and clk_out's fall are edges of opposite sense through different devices, and no sizing of the trials made them track over the corners. Not fixed.
- In the first duty path of its own (duty-1) the mean frame started by sharing its capacitor with the duty common node, which the selected frame had left at its capacitor's level, so an exact 50% clock read 5 to 8 mV under zero calibration's difference. Two stacked pmos branches now restore that node to vdd whenever neither side is steered, as the shared common node is, and the threshold moved from +0.82 to −0.32 ps at tt (duty-2).
- Four times the range current leaves the duty slots 81 to 136 mV above zero calibration's level (duty-2), because a half-cycle window integrates only about 70 ps of its 100. There the comparator's offset differs from the trimmed one by more than the 14 mV of 1% of duty, and the decisions stuck at 1 at tt and ff. The duty legs now add five units for every unit of the range (duty-3).
- The duty bench first looked for clk_out's fall a quarter cycle before the frame's rise, and at ss, where the buffer's delay passes a quarter cycle, it found the previous cycle's fall, set a shift of about 200 ps and stopped in its first duty slot (duty-1). It now looks a quarter cycle after the rise and fails on a high phase outside the cycle.
- The model bench's parameter writer reused one name for the detector's two offsets and the eight edge offsets, so detector_offset_v and detector_offset_after_high_v were written as the first two edge offsets (of the order of 1e-12, so about 0 V) in place of the comparator's offsets. The two lists now have their own names. The model bench was not rerun after the change.
- The duty-3 complement in output_buffer took its direct path through a pass gate on the buffer's input, which is the combiner's node. In the whole line that load slowed clk_out's rise against its fall by 5.8 ps at tt and 8.9 ps at ss (about 1 ps before), the model's calibration at ss ran the fall codes to 31, and the design was taken out again (regen2 in runs/detector.md). A complement for the duty windows must take its own drive from the combiner's complementary output, so that the combiner's node carries no more than the buffer's input stage.
- The README and the datasheet gave the duty cycle after calibration as met at tt, ss and ff, from fall codes that the model's calibration set with ideal duty decisions. With the decisions as built (the same for either sign in check-9) every fall code steps the same way each round, so calibration ends in cal_fail. Both duty rows are now named as figures with ideal decisions and listed as not met in signoff/pending.

## Model agreement

- The chain behind the delay tables runs faster than the whole line. At ss, band 1 and 0.3045 V the chain gave 800 ps, one edge through the whole line 806.9 ps and the whole line running at 1.25 GHz 810.8 ps (agree-1), so the model started about 10 ps further from lock than the transistors at the same vctrl. Each band's row is now shifted by one rising edge through the whole line at 0.37 V, and every row by fb less refs with the whole line at the 1.25 GHz lock point (doc/model.md, Line tables).
- The first whole-line points ran every band at 1.25 GHz and gave band 8 at ss 1267 ps where the chain gives 1510 ps. A band slower than the period shrinks its pulses along the line, and the stage delay fell from 172 ps between tap 0 and tap 1 to 117 ps between tap 7 and tap 8 (agree-1). Every band now gets one isolated edge, and only the lock band runs at 1.25 GHz.
- The next version scaled each row by the whole line's ratio to the chain, from edges that rose and fell in turn from band to band. At ff it raised bandwidth_max from 78.80 to 81.55 MHz, over the 80 MHz of bandwidth_high (agree-3), because a scale steepens the row as well as moving it, and one point gives no slope. The rows are now shifted, and every band is measured on a rising edge, the pfd's edge, with its fall half the chain's delay behind as in lock.
- The rising-edge offsets still scatter from band to band, 4.3 to 17.6 ps at ss, with the odd bands higher (agree-5). The chain's sweep alternates its edge and runs the odd bands down in vctrl, so part of the scatter may be the chain's own. Not resolved.
- The settling comparison took the model's final value over the last ten cycles of the model's own run. A model reference edge that falls exactly at the end of the run is paired with the previous feedback edge, so one cycle of −798 ps entered that mean and slow-cold printed 358% (design review, RV-10). Both time constants were also fitted from the first cycle, with the flat cycles before the pfd enable in the fit. The comparison now drops model edges within half a period of the end of the model's run, takes both final values over the transistor run's last ten cycles and fits from the first cycle after the enable. On check-8's stored runs this moves ss from 45.17 to 42.51% and leaves tt and ff at 18.29 and 12.76% (agree-4).
- With the shifted tables the model from the loop bench's presets gives 23.94% at ss, 9.68% at tt and 22.76% at ff against check-8's transistor runs, where the chain's table gave 42.51, 18.29 and 12.76% (agree-6). At ss most of the rest is the transistor deck's own start. Its supply ramp pulls vctrl from the 0.399 V preset to 0.3777 V before the pfd is enabled, while the model starts at 0.399 V, and the same model from 0.3777 V gives 8.27%. The deck's vctrl must stay at the preset until the enable (design review, RV-09), or the model's step must start from the deck's vctrl at the enable. Not fixed.
- At ff the transistors respond one reference cycle before the model, because the model holds each edge's delay from its launch while an edge in flight on transistors speeds up as soon as the pump moves vctrl. With a loop that settles in about three cycles, that cycle puts ff at 22.76% once the start error is right. The chain's start, 10 ps too fast, had hidden it. Not fixed. The line model must let vctrl act on edges in flight.

## Loop bandwidth at ff

- The model held each edge's delay from its launch and gave at most 78.8 MHz at ff, but 1 fC kicks of vctrl on the transistor core gave 87.3 MHz at 1.25 GHz and 111.1 MHz at 0.875 GHz from the dominant pole (kick-1). A compare's charge lands while the edge launched at the same reference is in the first fifth of the line, and that edge takes most of it. The model's edges now move through the line at its present rate, with the lead of refs and the line's lag measured by the lag deck, and it follows kick-2 within 3 and 6%.
- A lag of the whole line's delay behind vctrl, which a fit of the transistor response suggested (0.36 ns), is not the line's. The line bias follows vctrl within about 8 ps (lag-1), and that lag on edges that keep their launch delay made the model correct a cycle late and read 132 MHz at ff.
- The small 19-fin pump mirror set a loop-gain sigma of 9.7% at ff. The pump now copies the line bias diode 1:1 and the charge pump's reference divides it (7.3%), and the integrating capacitor went from 350 to 500 fF. Three fourths of the pump current with the old capacitor gave the same bandwidth but raised the static phase error at ff from 3.65 to 5.56 ps (mirror-1 in runs/bandwidth.md), because the pump's fixed charge a compare then sits against a smaller current.
- The 1:1 mirror left the model bench's pfd deck without an operating point at ff and −40 °C. A nodeset of the pump's matching amplifier output fixed it.
- A pfd enabled with the line empty pumps up for a whole period, and with edges in flight the first edge took that charge, so a model test with twice the pump current ran vctrl out of its table. The bandwidth runs now enable the pfd once the first edge is in the line.
- check-10's loop at tt was still 3.4 ps from its final value in its last 20 reference cycles (lock error 5.005 ps against 5), because the larger capacitor slows the loop there to a time constant of 6.2 ns. The tt run now lasts 44 ns.
