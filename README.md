<!-- ==========================================================================
     README.md            lugtank-pll overview, results and commands
     ========================================================================== -->

# lugtank-pll

lugtank-pll is a 4.0 GHz integer-N charge-pump PLL for IHP SG13G2 1.2 V CMOS,
the general clock generator of a system on chip. It multiplies a 125 MHz
reference by 32 and delivers 2 GHz, 1 GHz or 500 MHz to the clock tree. The
oscillator is a complementary nMOS/pMOS LC core with the symmetrical
second-harmonic noise filter of Yang, Zhang, Li and Min, "A 4.8 GHz CMOS Fully
Integrated LC Balanced Oscillator with Symmetrical Noise Filter Technique and
Large Tuning Range" (Chinese Journal of Semiconductors, 2005, section 3): one
LC trap at the pMOS sources and one at the nMOS sources, each resonating at
8 GHz. A MOS varactor and a 4-bit switched-capacitor bank tune it. An
amplitude loop in the oscillator (a peak detector on the tank, a replica
follower on a tap of the supply and a weak-inversion transconductor into
61 pF at the tail gate) holds the swing within a few percent from -40 to
125 C, so that the band chosen at power-up still locks after the die has
warmed or cooled. The loop's crossover lies near 20 kHz, far below the
offsets where the oscillator's phase noise counts, and a boost
transconductor that the controller enables with amp_fast settles the swing
within 0.3 us of the core's enable when the bias is already running. After
reset, and after CTRL.enable goes from 0 to 1, the bias starts on the same
enable as the core, and the swing then settles later than 0.3 us at slow and
at slow_cold. The coils' series resistance carries the temperature
coefficient of the aluminium top metal.

## 1 Block diagram

```
 ref 125 MHz --> pfd --up/dn--> cp --> lf --vctrl--> vco + bank --tank 4 GHz--+
                  ^  | slip      ^ hold (vhold)  |      ^ band[3:0]            |
                  |  v           |             vmon     |                      v
                  | fb 125 MHz   |     vlow/vhigh|      |                      |
                div8 <-- div2tspc <-- cml2cmos <-- I -- div2cml <--------------+
                  |  1 GHz        2 GHz                  | Q 2 GHz
                  v                                      v
  pll_ctrl (logic, clocked by ref)            cml2cmos --> postdiv --> clk_out 2/1/0.5 GHz
  band, hold, pump_en, div_rst, enable, amp_fast, out_sel, slip_clr
                 bias: beta multiplier, mirrors, vhold, vamp, varactor replica for vgate
```

Every analog block is a hand-written SPICE subcircuit in `circuits/`, one
block a file, with sg13_lv_nmos and sg13_lv_pmos devices, cap_cmim capacitors
and rppd resistors. The coils are pi models in `circuits/coils.lib`.
`circuits/pll.sp` only wires the leaves and the coils together.

The switched-capacitor bank is the one drawn block. `layout/bank.py` draws
it with KLayout from the kit's PCells, the tankp and tankn halves mirrored
about the tank axis, and signoff checks it for DRC and LVS and extracts it
with Magic. Every bench simulates the extracted bank, with the fingers of
each switch merged back into one device (`layout/merge_fingers.py`), and the
other blocks as schematics with estimated wire loads.

The controller pll_ctrl is synthesisable SystemVerilog in `rtl/` (described in
`doc/logic.rst`), and the loop model is Python in `model/` (described in
`doc/model.rst`).

The reference input must be driven like fb, with 20 to 80 % edges of about
45 ps (a 2/1 um inverter into 10 fF, as div8's output stage). The pfd turns a
difference in edge time between ref and fb into about half of it in static
phase error, so a reference 20 ps faster than fb moves the static phase error
by about 10 ps.

### 1.1 Fractional-N mode

The first mode beyond the specification sets the output to
fref (NI + F / 2^24), with NI 31 or 32 and a 24-bit fraction F, anywhere in
3.9 to 4.1 GHz in steps of 7.45 Hz. A spread-spectrum profile sweeps the word
down by 0.25 % or 0.5 % in a triangle at 30.5 kHz. The modulator pll_dsm is a
MASH 1-1-1 with 24-bit accumulators and a dither on its first stage, clocked
by the fractional divider's output fbf, and it hands mmd a ratio of 28 to 36
once a division. F and NI reach it from the register block through a toggle
handshake, so a word is never torn. The controller acquires and relocks with
the integer pump current and filter while the modulator runs, and switches
to the narrow settings (an eighth of Icp, R1 2.4 times, C1 doubled, R3 and C3
switched in) 250 reference cycles after the loop closes, on a falling
reference edge where no pump current flows. In fractional mode the pump sinks
an offset current for 0.68 ns after each reference edge, in proportion to the
active setting, so that the phase error stays on one side of zero over the
modulator's excursion and the rest phase is the same in both settings, and
the pfd's slip threshold moves to 1.6 ns.

The fractional feedback path is built on transistors. div23cml, a CML 2/3
prescaler AC-coupled from the tank and on only in fractional mode, feeds a
second cml2cmos and mmd, whose cells after div23cml are TSPC and whose slow
cells are static CMOS. Together they divide by every ratio from 28 to 36,
and mmd loads the word ratio - 28 on its own output edge fbf for the
division that starts there. fbmux selects div8's output or fbf into the
pfd, ref passes an identical dummy mux, and the unused divider is held in
its restart. div23cml's input loads the tank in both modes, so the fixed
tank capacitor xcfix is trimmed by its input capacitance. The pump's and
filter's fractional settings are not built on transistors yet, and the
narrow settings are the plan's values, scaled with the measured R1 and C1
at each corner. They are listed in `signoff/pending`. The mode is judged in
its own configuration, `signoff/frac.toml`, with the specification's
limits. Its bandwidth of about 1 MHz is printed as a design figure, because
the 2 to 6 MHz window is the integer loop's row: the loop is kept narrow on
purpose, since a loop at 2 MHz would leave 1.4 to 1.8 ps of quantization
jitter alone.

## 2 Results

The table gives, for every row of the specification and of the project, the
figure at each corner of the sign-off runs of the three configurations.
"Schematic" means the block netlists with estimated wire loads, and
"extracted bank" that the bank in it is the netlist extracted from its
layout. The settling
run of the loop bench uses a phase-domain oscillator and divider fitted to
the transistor runs of its corner, and every other block in it is
transistors. The model rows come from the loop model fitted at each corner
to those block runs.

<!-- results begin: generated by doc/results.py, do not edit -->
Figures of the clean-clone CI run of commit a65fff7. Each corner cell gives the figure at that corner, or the range over the mismatch samples.

| Row | Figure | typ | slow | fast | Limit | Unit | Status | Source |
|---|---|---|---|---|---|---|---|---|
| lock_typ | loop.locked | 1 | not run | not run | at least 1 |  | met on the schematic | schematic, extracted bank (settling run with a fitted phase-domain oscillator, and the ten-cycle run on transistors) |
| lock_corners | loop.locked | 1 | 1 | 1 | at least 1 |  | met on the schematic | schematic, extracted bank (settling run with a fitted phase-domain oscillator, and the ten-cycle run on transistors) |
| agree_settling | loop.settling_error_pct | 6.41 | 8.889 | 2.469 | at most 20 | % | met on the schematic | schematic, extracted bank (settling run with a fitted phase-domain oscillator) |
| agree_overshoot | loop.overshoot_error_pct | 2.512 | 0.412 | 7.05 | at most 20 | % | met on the schematic | schematic, extracted bank (settling run with a fitted phase-domain oscillator) |
| power | loop.power_mw | 10.02 | not run | not run | at most 35 | mW | met on the schematic | schematic, extracted bank (ten-cycle run, every block on transistors) |
| band_low | osc.band_low_ghz | 3.631 | 3.528 | 3.737 | at most 3.9 | GHz | met on the schematic | schematic, extracted bank |
| band_high | osc.band_high_ghz | 4.59 | 4.484 | 4.668 | at least 4.1 | GHz | met on the schematic | schematic, extracted bank |
| band_overlap | osc.overlap_min_mhz | 107.3 | 79.11 | 129.2 | at least 0 | MHz | met on the schematic | schematic, extracted bank |
| vctrl_lock | osc.vctrl_lock_v | 0.5891 | 0.4183 | 0.6683 | 0.35 to 0.85 | V | met on the schematic | schematic, extracted bank |
| lock_time | model.lock_time_us | 5.88 | 6.512 | 5.696 | at most 8 | us | met on the schematic | model, fitted to block runs on the schematic and the extracted bank |
| relock_time | model.relock_time_us | 1.256 | 1.576 | 1.168 | at most 3 | us | met on the schematic | model, fitted to block runs on the schematic and the extracted bank |
| bandwidth | model.bandwidth_mhz | 3.949 | 3.941 | 4.285 | 2 to 6 | MHz | met on the schematic | model, fitted to block runs on the schematic and the extracted bank |
| phase_margin | model.phase_margin_deg | 60.11 | 58.81 | 64.7 | at least 55 | deg | met on the schematic | model, fitted to block runs on the schematic and the extracted bank |
| ref_spur | model.ref_spur_dbc | -71.45 | -68.57 | -72.04 | at most -40 | dBc | met on the schematic | model, fitted to block runs on the schematic and the extracted bank |
| ref_spur_stretch | model.ref_spur_dbc | -71.45 | -68.57 | -72.04 | at most -45 | dBc | met on the schematic (stretch) | model, fitted to block runs on the schematic and the extracted bank |
| jitter | budget.jitter_ps | not run | 0.4073 | not run | at most 1.5 | ps | met on the schematic | model estimate |
| vco_phase_noise | budget.vco_pn_1mhz_dbc | -116.4 | not run | not run | at most -110 | dBc/Hz | met on the schematic (stretch) | model estimate |
| static_phase_error | pump.static_phase_error_ps | -12.55 to 22.18 (30 samples) | not run | not run | -30 to 30 | ps | met on the schematic | schematic |
| static_phase_error_corners | pump.static_phase_error_ps | -0.02124 | 1.444 | -1.587 | -30 to 30 | ps | met on the schematic | schematic |
| logic_bench | logic.failures | 0 | not run | not run | at most 0 |  | met | RTL against the model |
| logic_reset | logic.unknown_outputs | 0 | not run | not run | at most 0 |  | met | RTL against the model |
| flow_violations | flow.violations | 0 | not run | not run | at most 0 |  | met | routed logic |
| flow_setup_slack | flow.setup_slack_ns | 0.5536 | not run | not run | at least 0 | ns | met | routed logic |
| flow_hold_slack | flow.hold_slack_ns | 0.0655 | not run | not run | at least 0 | ns | met | routed logic |
| bank_drain_voltage | osc.bank_drain_max_v | 1.232 | 1.149 | 1.331 | at most 1.6 | V | met on the schematic | schematic, extracted bank |
| core_vds | osc.core_vds_max_v | 0.7858 | 0.8226 | 0.7524 | at most 1.6 | V | met on the schematic | schematic, extracted bank |
| core_vgd | osc.core_vgd_max_v | 0.8777 | 0.8495 | 0.8478 | at most 1.6 | V | met on the schematic | schematic, extracted bank |
| lock_cold_calibration | osc.lock_v_cal_cold_run_hot | 0.4548 | 0.5727 | 0.806 | 0.35 to 0.85 | V | met on the schematic | schematic, extracted bank |
| lock_hot_calibration | osc.lock_v_cal_hot_run_cold | 0.6156 | 0.3944 | 0.6683 | 0.35 to 0.85 | V | met on the schematic | schematic, extracted bank |
| amplitude_temperature | osc.amplitude_temperature_pct | -0.6911 | -0.5707 | -0.9503 | -5 to 5 | % | met on the schematic | schematic, extracted bank |
| amplitude_loop_rest | osc.closed_loop_tail_move_mv | 0.03697 | 0.04155 | 0.03748 | at most 2 | mV | met on the schematic | schematic, extracted bank |
| amplitude_settle_us | startup.amplitude_settle_us | 0.069 | 0.2837 | 0.04392 | at most 0.3 | us | met on the schematic | schematic, extracted bank (start-up run, bias enabled before the core) |
| amplitude_boost_step_pct | startup.amplitude_boost_step_pct | 0.5285 | 0.4783 | -0.6792 | -2 to 2 | % | met on the schematic | schematic, extracted bank (start-up run, bias enabled before the core) |
| regulation_phase_margin_deg | budget.regulation_phase_margin_deg | 88.48 | 90.06 | not run | at least 60 | deg | met on the schematic | model estimate |
| regulation_noise_margin_db | budget.regulation_noise_margin_db | 10.57 | 20.46 | not run | at least 10 | dB | met on the schematic | model estimate |
| vmon_low_threshold | model.vmon_low_v | 0.3185 | 0.3025 | 0.3345 | 0.1 to 0.35 | V | met on the schematic | schematic (vmon block run of the model bench) |
| vmon_high_threshold | model.vmon_high_v | 0.9115 | 0.8648 | 0.9585 | at least 0.85 | V | met on the schematic | schematic (vmon block run of the model bench) |
| vmon_high_headroom | model.vmon_high_headroom_v | 0.2885 | 0.2752 | 0.3015 | at least 0.15 | V | met on the schematic | schematic (vmon block run of the model bench) |
| pump_gain | pump.gain_ratio | 1.141 | 1.187 | 1.096 | 0.5 to 1.5 |  | met on the schematic | schematic |
| pump_mismatch_low | pump.mismatch_pct_35 | -0.02183 | -0.04008 | -0.004028 | -2 to 2 | % | met on the schematic | schematic |
| pump_mismatch_high | pump.mismatch_pct_85 | 0.07613 | -0.003551 | 0.03115 | -2 to 2 | % | met on the schematic | schematic |
| slip_in_lock | pump.slip_in_lock | 0 | 0 | 0 | at most 0 |  | met on the schematic | schematic |
| postdiv_changes | postdiv.postdiv_changes | 0 | 0 | 0 | at most 0 |  | met on the schematic | schematic |
| postdiv_duty | postdiv.postdiv_duty_pct | 48.4 | 46.41 | 48.84 | 40 to 60 | % | met on the schematic | schematic |
| bandwidth_typ | model.bandwidth_mhz | 3.949 | not run | not run | 2 to 6 | MHz | met on the schematic | model, fitted to block runs on the schematic and the extracted bank |
| bank_dnl | bank.dnl_lsb | 0.0278 | 0.0241 | 0.0328 | at most 0.5 | LSB | met | extracted bank |
| frac_logic_bench | frac_logic.failures | 0 | not run | not run | at most 0 |  | met | RTL against the model |
| frac_lock_time | frac.lock_time_us | 7.408 | 7.488 | 7.28 | at most 8 | us | met on the schematic | model, fitted to block runs on the schematic and the extracted bank; the fractional blocks at the plan's values |
| frac_relock_time | frac.relock_time_us | 2.488 | 2.52 | 2.464 | at most 3 | us | met on the schematic | model, fitted to block runs on the schematic and the extracted bank; the fractional blocks at the plan's values |
| frac_phase_margin | frac.phase_margin_deg | 58.66 | 56.2 | 59 | at least 55 | deg | met on the schematic | model, fitted to block runs on the schematic and the extracted bank; the fractional blocks at the plan's values |
| frac_jitter | frac.jitter_ps | not run | 1.295 | not run | at most 1.5 | ps | met on the schematic | model estimate, the fractional blocks at the plan's values |
| frac_spur | frac.spur_dbc | -63.73 | -67.36 | -62.11 | at most -40 | dBc | met on the schematic | model, fitted to block runs on the schematic and the extracted bank; the fractional blocks at the plan's values |
| ssc_window | frac.ssc_margin_mv | 199.4 | 197.8 | 149.2 | at least 0 | mV | met on the schematic | model, fitted to block runs on the schematic and the extracted bank; the fractional blocks at the plan's values |
| frac_divider_ratios | fracdiv.ratio_errors | 0 | 0 | 0 | at most 0 |  | met on the schematic | schematic |
| frac_divider_margin_ghz | fracdiv.margin_ghz | 0.3 | 0.3 | 0.3 | at least 0 | GHz | met on the schematic | schematic |
| frac_ten_cycle | frac.ten_right | 1 | 1 | 1 | at least 1 |  | met on the schematic | schematic, extracted bank (fractional ten-cycle run, every block on transistors, mmd's word from the modulator's sequence) |

The drawn bank covers 6032 um2 and carries 524 fF of extracted wiring capacitance in all (same run).
<!-- results end -->

Rows that are not met, and parts of the specification that are not built
yet, are listed with their reasons in `signoff/pending`, which CI prints.
The datasheet, [doc/datasheet.rst](doc/datasheet.rst), holds the same table
from the same run with the pins, registers, operating modes, plots and the
area of each block.

## 3 Commands

Two commands do all the set-up on a fresh machine (a Python environment in
`build/venv` with the packages of `requirements.txt`). The main command is
listed first.

| Command | What it does |
|---|---|
| `make loop CORNER=typ` | The loop bench at one corner (typ, slow or fast): the preset band and block measurements, the settling run against the model's step response, and the ten-cycle run. It shows the bench's progress lines as they come, ends by printing lock, static phase error and power with their corner, and exits non-zero only when a run fails. |
| `make test` | The pytest cases of the measurement code, the model and the logic bench's helpers. |
| `make layout` | Draws the bank into `build/bank/bank.gds`, extracts it and merges the switch fingers. |
| `make bank` | The bank's own sign-off (DRC, LVS, extraction, code steps), then the osc and loop benches at typ on the extracted bank. |
| `make corners` | The loop bench at typ, slow and fast. |
| `make sim BENCH=osc CORNER=slow` | One sign-off bench of the PLL (osc, pump, postdiv, model, startup, loop, budget or logic) at one corner, with its progress lines as they come. |
| `make logic` | The logic bench: pll_ctrl in Icarus closed around the loop model. |
| `make frac-logic` | The fractional logic bench and the modulator's own cases. |
| `make frac CORNER=slow` | The fractional bench at one corner. |
| `make fracdiv CORNER=slow` | The fractional divider's bench at one corner. |
| `make startup CORNER=slow` | The start-up from enable at one corner. |
| `make bench BENCH=pump CORNER=slow` | One block bench of `benches/blocks/` at one corner. |
| `make postdiv-bench CORNER=slow` | The post-divider's block bench at one corner, with every steady window and ratio change judged. |
| `make signoff` | The whole sign-off run of the three configurations, one after another. |
| `make results RUN="..."` | Rewrites the table of section 2 from the last sign-off run. |
| `make plots RUN=build/signoff/lugtank/spec/loop/typ` | Redraws the tuning curve and lock transient in `doc/` from a loop run. |
| `make layout-plot GDS=build/bank/bank.gds RUN="..."` | Redraws `doc/bank_layout.png` from a built GDS, naming its run. |
| `make flow` | pll_ctrl through the stock OpenROAD flow for ihp-sg13g2 in `build/flow` (about 5 minutes on 4 cores), with its slack at the slow and fast corners. |
| `make budget CORNER=slow` | The jitter budget by source at one corner (an estimate), with the traps shorted as well. |
| `make phase-noise-plot RUN_DIR=build/budget/slow RUN="..."` | Redraws `doc/phase_noise_slow.png` from a budget run. |
| `make crossings` | The block benches at the crossings of the ranges, outside CI (`doc/crossings.rst`). |
| `make compare BEFORE=... AFTER=... OUT=...` | Writes an RST table of every figure of the osc and model benches in two runs, before and after, at each corner. |
| `make datasheet RUN="..."` | Writes `doc/datasheet.rst` from the last sign-off run, with the area report. |

## 4 Sign-off

The project needs the `signoff` command, which judges every row of the
specification in three configurations. `signoff/lugtank.toml` includes the
limits in `signoff/lugtank.limits.toml` and adds the project's own rows and
planted faults. `signoff/bank.toml` includes `signoff/bank.limits.toml` and
holds the drawn bank alone (DRC, LVS, extraction and the code-step row) with
its planted layout fault. `signoff/frac.toml` judges the fractional-N mode
with the specification's limits (cold-start and relock time, phase margin,
jitter at slow, spur) and the spread's margin to vmon's thresholds, the
fractional divider on transistors (ratios counted right, margin above the
highest band a search trial sets) and the ten-cycle run in fractional mode,
with a planted fault in the modulator. `signoff/vco.limits.toml` holds the locked
limits of the oscillator core, which is not drawn yet. The last line of each
run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list. CI (`.ci/run`) installs
the Python packages, runs `make test`, builds the bank's GDS and netlists
with `make layout`, starts `signoff run` on the PLL's configuration in the
background while the bank's and the fractional configurations run one after
the other beside it, prints each log and `signoff/pending`, and ends with
its wall time and its CPU time (user plus system, from bash's `times`).

The clean-clone CI run of commit a65fff7 took 39 min 36 s of wall time and
242.9 core-minutes of CPU time on 8 cores. That is over the 200 core-minute
limit of CI's CPU time. The run of 8df05b1 met it with 185.1 core-minutes,
before the fractional divider's bench and the fractional ten-cycle run were
added. The overrun is listed in `signoff/pending`. All three
configurations ended SIGNOFF PASS. The PLL's rows took 1888 s and its three
faults 440 s, the fractional configuration's rows 1507 s and its fault
38 s, and the bank's configuration's checks 68 s in all. The start-up run from the core's enable is a
bench of its own, so the fault on the V/I resistor, judged at typ alone,
reruns only the model bench there. Every bench's wall time a corner in that
run is given in the following table, with the figures that the benches
print of themselves. The configurations ran side by side, the load average
reached about 18 on the 8 cores, and each bench took longer than it does
alone.

| Bench | typ | slow | fast | Notes |
|---|---|---|---|---|
| loop | 19.3 min | 20.1 min | 20.1 min | the settling run and the ten-cycle run side by side |
| osc | 23.8 min | 25.5 min | 20.7 min | ngspice runs one after the other |
| model | 16.4 min | 16.8 min | 9.1 min | the band sweep, the block runs, the amplitude loop's small-signal gains and the search at the other temperature ends |
| startup | 2.7 min | 5.4 min | 1.8 min | the start-up from the core's enable with the bias running, amp_fast falling at 0.18 / 0.5 / 0.1 us |
| budget | 7.0 min | 9.3 min | not run | the jitter row is judged at slow, the stretch phase-noise row and the amplitude loop's noise margin at typ and slow |
| pump | 1.5 min | 1.3 min | 1.4 min | and 30 mismatch samples at typ of 0.3 to 0.7 min each, the static phase error's runs alone |
| postdiv | 1.6 min | 1.6 min | 1.6 min | the six ordered changes among out_sel 00, 01 and 11 in one run |
| flow | 3.7 min | | | the controller with the modulator through the stock flow |
| logic | 0.8 min | | | the logic bench in Icarus, 65 cases |
| frac | 22.4 min | 24.8 min | 25.1 min | fractional configuration; the model, the fractional path's delay and the fractional ten-cycle run on transistors; at slow also the noise runs of the jitter budget |
| fracdiv | 8.2 min | 7.8 min | 8.5 min | fractional configuration; the restart run, band 1 and the 18-division sequence on the fractional path |
| frac_logic | 1.1 min | | | fractional configuration; 22 fractional and 10 modulator cases |

The project also needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`,
KLayout (drawing and DRC), Magic and Netgen (extraction and LVS, run by
signoff), Icarus Verilog 13 (iverilog and vvp) for the logic bench, and Yosys
with read_slang for synthesis checks of the controller.

The benches are listed in the following table.

| Bench | Script | What it measures |
|---|---|---|
| osc | `benches/osc.py` | Every band at vctrl 0.35, 0.6 and 0.85 V and at further points where a band needs them, lock voltages between simulated points, device voltages, the amplitude at -40, 27 and 125 C, the lock voltage after calibration at the other temperature end, where only the search's trial bands are run, and the amplitude loop's crossover |
| pump | `benches/pump.py` | pfd, pump and filter: static phase error (also under 30 mismatch samples), pump gain near lock, Icp, mismatch, slip threshold |
| model | `benches/model.py` | Block runs at the corner and the amplitude loop's small-signal gains, then the loop model: bandwidth and phase margin of the sampled loop gain with the measured pump gain, also at the lock points after calibration at the other temperature end (from the search's trial bands run there), cold start, relock, reference spur, vmon thresholds |
| startup | `benches/startup.py` | The start-up from enable with amp_fast: the boosted settling of the swing and its step when amp_fast falls |
| loop | `benches/loop.py` | The preset band and the block runs that the settling run needs, the settling run, the warm ten-cycle run on transistors, and the model against the settling run |
| postdiv | `benches/postdiv.py` | Every ordered change of out_sel among 00, 01 and 11 at 100 fF, with the steady windows after the select latency measured in the run |
| logic | `tb/run_logic.py` | pll_ctrl closed around the event-driven model in Icarus, and the reset test |
| budget | `benches/budget.py` | Jitter and phase noise by source through the loop model, from the oscillator's impulse sensitivity and .noise of the core, pump and R1 (an estimate); the traps shorted only under `make budget` |
| flow | `flow/run.py` | pll_ctrl through the stock OpenROAD flow: routing, DRC and antenna violations, setup and hold slack at slow and fast with a 5 % derate, core area |
| frac | `benches/frac.py` | Fractional mode (configuration `signoff/frac.toml`): the bands near the fractional targets and the block runs at the corner, then the narrow loop in the model: phase margin at the worst lock point, bandwidth, lock and relock time by difference against the locked run, worst fractional spur over a sweep of F, the 0.25 % spread against vmon's thresholds after drift, and at slow the jitter by source with the noise runs of the budget (an estimate). Beside the model, the fractional path's delay from the tank to fbf for the phase-domain fit, and the ten-cycle run in fractional mode: every block on transistors, ten ratios of the modulator on mmd's word, each division counted in tank cycles and each pump pulse's sign against its phase offset |
| fracdiv | `benches/fracdiv.py` | The fractional path (div23cml, cml2cmos, mmd) from a tank stand-in (configuration `signoff/frac.toml`): a restart run for its delay, band 1 at 0.6 V, the highest band a search trial sets, and a word sequence that holds every ratio from 28 to 36 twice with a change at every division, run 0.3 GHz above that band's frequency and, where it miscounts there, at the band's frequency; divisions counted wrong, delay and current of each block |
| frac_logic | `tb/run_logic.py --frac` | pll_ctrl in fractional mode closed around the event-driven model with a mirror of the RTL modulator, and the modulator's own cases against `model/dsm.py` (configuration `signoff/frac.toml`) |
| bank | `benches/bank.py` | The extracted bank alone in the tank at 4 GHz: differential capacitance of all 16 codes and the largest deviation of a code step from the mean step (configuration `signoff/bank.toml`) |

No oscillator run waits for the amplitude loop to settle. The narrow loop's
61 pF tail-gate capacitor moves by microvolts in a run, so each run starts
it at a level by .ic, and a secant over runs of 7 to 10 ns
(`find_tail_gate` in `benches/parts.py`) moves that level to where the
transconductor's output current is zero, with its rest offset from an
operating-point sweep of the vco at each temperature. One 20 ns run a
corner in the oscillator bench shows that the gate stays at the level found
(row amplitude_loop_rest), and one run from the core's enable with
amp_fast, the bias already running, in the start-up bench gives the
start-up rows.

## 5 Documents

The documents of the project are listed in the following table.

| File | Contents |
|---|---|
| `doc/datasheet.rst` | The datasheet: pins, registers, modes, performance, open items, plots and area (generated by `doc/datasheet.py`) |
| `doc/design_review.rst` | Review findings, fixes and the runs that cover them |
| `doc/logic.rst` | The controller: ports, registers and sequences |
| `doc/model.rst` | The loop model and its equations |
| `doc/failures/*.rst` | Design failures met while designing each block, with cause and fix |
| `doc/tuning_typ.png` | Tuning curves of the preset band and its neighbours (generated by `doc/plots.py`) |
| `doc/lock_typ.png` | Phase error and vctrl in the settling run (generated by `doc/plots.py`) |
| `doc/bank_layout.rst` | The bank's layout: floorplan, area, extracted wiring and code steps |
| `doc/bank_layout.png` | The bank's layout (generated by `doc/layout_plot.py` from the GDS of a run) |
| `doc/budget.rst` | The jitter budget by source and the oscillator's phase noise with and without the traps |
| `doc/phase_noise_slow.png` | Phase noise by source at slow (generated by `doc/phase_noise.py` from a budget run) |
| `doc/flow.rst` | pll_ctrl through the OpenROAD flow: constraints, settings and results |
| `doc/crossings.rst` | The block benches at the crossings of the ranges |

The tuning and lock plots were drawn by `make plots` from the loop bench at
typ of the clean-clone CI run of commit 98be868 (schematic with the
extracted bank; the settling run's oscillator is the phase-domain block
fitted to that corner). The layout picture was drawn by `make layout-plot`
from the GDS of the same run, and the phase-noise plot by
`doc/phase_noise.py` from its budget bench at slow (an estimate).
