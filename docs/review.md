# Review table

Each finding of the design review of the architecture (DR1 to DR15), with the test or run
that covers it in this project, or the part that will cover it and is not built yet.
Figures name the run that made them.
A finding whose part is not built stands in signoff/pending under that part's rows.

| ID | finding, in short | covered by | state |
|---|---|---|---|
| DR1 | rppd_leg_long can't be caught on spec:cmrr; a 5 % leg among 200 moves R1 too little | rppd_array (at most 16 series legs for R1, R3), the cmia fault rppd_leg_long on spec:cmrr_corners, the unit test of the faulted cmrr_corners prediction | not built yet (release 2; pending cmia:*, arraysizer:primitives) |
| DR2 | a cascode gate rising with VDD puts 2.00 V across Q4 at start-up | tests/test_topology.py: every HBT collector that ends at VDD goes through an sg13_hv_nmos cascode whose gate is the stack node B4 or B5, never VDD. The vce bench with 10 ns and 1 us supply ramps at five corners | gate rule: covered; ramp bench: not built yet (release 2, cmia spec:vce) |
| DR3 | the vce bench breaks under a layout fault; a VBIC npn has no vce probe | vce as a command bench on $SIGNOFF_NETLIST, failing on an HBT count that differs from sizing.json (hbt_count is written there: 6 for exccii) | not built yet (release 2) |
| DR4 | the 40-sample CMRR statistic scatters | arraysizer/model/statistics.py: the distribution of the 40-sample statistic (mean minus 3 sigma of CMRR in dB) for a given sigma of cm_ratio, and the pass probability; tests/test_equations.py holds it to a seeded numpy draw of 40 samples, 2,000 times. The linear comparison of cm_ratio at tt and sigma from the kit's mismatch data | statistic: covered (at sigma = 1.2e-4 the tool gives a 59 % pass at 55 dB, 5 to 95 % range 47.4 to 61.9 dB; 95 % needs sigma = 5.0e-5); sigma from mismatch and the Monte Carlo comparison: not built yet (pending arraysizer:mismatch, cmia:*) |
| DR5 | the project can't mark the locked cmrr row out of reach | three attempt records in docs/attempts/ | not built yet (release 2) |
| DR6 | predictions made before layout, held to the extracted cell | arraysizer/model/postlayout.py reads the netlist of `signoff extract` (wiring C of every net against the nets that hold still; the series R from each X port to its npn13G2 emitter) and adds it to the device tables, taken with the kit's MOS pre-layout estimate switched off (pre_layout=0, as the extracted netlist has it); sizing.json keeps both (`predictions`, `post_layout`) and every post script reads `post_layout`. tests/test_predictions.py holds the sums to a hand-written netlist in tests/cases | `signoff run signoff/exccii.toml`: cy_err 2.2 to 7.4 %, cz_err 1.2 to 1.3 % over five corners (limit 20 %). Before, with device-level Cz, cz_err was 37 to 42 % |
| DR7 | beta with X loaded mixes in Rx; Rx needs RE, RB/(beta+1) and the stack term | benches/vyvx.sp measures beta with X unloaded at AC. Two forms of Rx: arraysizer/model/conveyor.py rx_ohm from the device table (re4 of the kit's model at AC, at the X sink's current and Q4's VCE, which holds NF VT/(2 IB), RE and RB/(beta+1), plus 3 re1/(beta4+1)); arraysizer/model/hbt.py rx_closed_form_ohm from the model file's NF, RE, RBX, RBI and their temperature exponents. tests/test_model.py and tests/test_equations.py hold each at 27 C, 40 uA to the 347 ohm probe within 1.5 % (350.3 and 346.0 ohm) | vyvx: `signoff run signoff/exccii.toml`, beta_err 0.05 to 0.13 % over five corners (limit 0.5 %); rx_err 2.0 to 2.6 % (limit 10 %) |
| DR8 | a tha with stretch rows only can never pass | binding rows dc_gain, settle, fullscale in the lock | not built yet (release 3) |
| DR9 | the tool's ngspice runs fail with PDK unset and HOME empty | arraysizer/kit/runner.py sets PDK=ihp-sg13g2 and copies the kit's .spiceinit into each run folder; tests/test_runner.py loads sg13_hv_nmos, rppd and npn13G2 with HOME empty and PDK unset | covered |
| DR10 | a stacked npn cascode puts 3.26 V across two HBTs | tests/test_topology.py: hv nmos cascodes MC1 (Q1) and MC41, MC42 (Q4); no stacked npn in a collector chain; the vce bench at fast_cold and cross_cold | cascodes: covered; vce bench: not built yet (release 2) |
| DR11 | the area budget counts bodies, not footprints | rppd_array reports its footprint; the tool sums footprints against 40,000 um2 | not built yet (release 2) |
| DR12 | bandwidth ignores rppd body capacitance | the tool's Y-pole model with rppd body C; an ngspice AC run of the kit's rppd and Cy | not built yet (release 2) |
| DR13 | supply budgeted at tt only | the op bench at every corner; the tool's worst-corner budget | not built yet (release 2) |
| DR14 | cascode_removed on Q4 may escape | the patch removes Q1's collector cascode MC1 (in the netlist now) | not built yet (release 2 fault) |
| DR15 | a 40/1 um pmos mirror has -62 mV of headroom at 80 uA, 2.97 V, 125 C | arraysizer/sizing/exccii.py sizes every mirror for ib_max_ua = 80 uA and checks E1 and VDD - B5 against 0.30 V at every corner from the device tables (tests/test_sizing.py: a case just past each); the rx bench sweeps IB = 10, 20, 40, 80 uA at all five corners; tests/test_predictions.py runs the schematic at slow_hot and cross_hot with IB = 80 uA against the tool's Rx | sizing: VDD - B5 = 0.386 V and E1 = 0.508 V at slow_hot, 80 uA (`python -m arraysizer build targets/chip1.toml`); rx_err 2.0 to 2.6 % over five corners, all four IB (`signoff run signoff/exccii.toml`) |

## Second review of the plan (issue 6)

Three cases found by reading the plan. All three hold for the plan: the track-and-hold
of section 3.3 has no rule or row that catches them. The track-and-hold is not built, so
no simulation of it was run. Each rule now stands in docs/tha.md, the track-and-hold's
description, and each case is a row of signoff/pending under tha.

| case | what holds for the plan | rule put into the plan | pending row |
|---|---|---|---|
| 1 | tha-boot's sg13_lv switch has only the 2.97 to 3.63 V supply; a boost capacitor charged to VDD puts about 3.1 V across a 1.2 V gate oxide, and no bench looks at device voltages | the boost capacitor charges from an on-chip rail of at most 1.2 V; a command bench fails when any sg13_lv device passes its rated terminal voltages at start-up, in track or in hold | tha:spec:lv_terminal_v |
| 2 | tha-sef's npn13G2 have no VCE check; a collector held near VREF while the emitter falls 0.25 V at full scale reaches 1.55 V | the vce command bench runs on tha-sef too: supply ramps, then a clocked full-scale input, every corner, failing above 1.5 V | tha:spec:sef_vce |
| 3 | fullscale_vpp is the bench's own input amplitude, so a track-and-hold that clips at 0.3 Vpp still prints 0.5 | the sfdr bench prints fullscale_vpp only when the held-sample gain from mid-scale to each end of that amplitude lies within 0.9 to 1.05, and fails otherwise | tha:spec:fullscale_gain |
