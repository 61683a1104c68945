Design review table
===================

Every finding of the reviews of the architecture (DR1 to DR21), the third review and the
designer's probe of the amplifier (DR22 to DR30), the review of the offset's replicas (DR31),
the three cases of the second review of the
plan (issue 6), the probe cases of the release 1 cell (issue 8), the cases that the
amplifier's crossings found (issue 10), the two reviews of the trim's switches (issue 11)
and the supply outage case (issue 29), each with its failing case, its severity, the fix or the reason for none, and the test or run
that covers it. A finding whose part is not built yet stands in signoff/pending under that part's
rows.

Severity follows the second review's rule: high where a binding row fails, medium where a
budget or a fault gate breaks, low where only a stretch row or a design margin moves. The
first review gave none, and we graded DR1 to DR15 by that rule.

Runs named below:

- *signoff*: ``signoff run signoff/exccii.toml`` at seven corners, SIGNOFF PASS, the run
  that doc/exccii.md names.
- *crossings*: the margins bench and the vyvx deck on the extracted cell at the 128
  crossings of the specification's ranges (doc/exccii_notes.md, "Crossings").
- *cmia signoff*: ``signoff run signoff/cmia.toml`` on the amplifier's schematic at seven
  corners, with the layout rows pending. Rows DR29 and DR31 quote the run on commit
  c2cd304, DR27 and DR28 the run on the tree of commit ef0f960 (doc/cmia.md, "Results");
  the older rows quote the run on commit dae73f3, before the class AB buffer.
- *offset study*: ``doc/attempts/offset_study.py`` on edited copies of the netlist of commit
  c2cd304, the op bench's decks at seven corners, outside CI (doc/attempts/offset.md).
- *cmia crossings 33*: ``signoff sim`` with a scratch copy of the limits file that lists the
  32 crossings and tt, the op, overload and vce benches on commit c2cd304, outside CI
  (doc/cmia.md, "Crossings").
- *cmia crossings*: the amplifier's ac and op decks at the 128 crossings (doc/cmia.md,
  "Crossings").
- *trim samples*: ``signoff sim signoff/cmia.toml cmrr --schematic --samples 40`` at
  slow_hot, hot_low, cross_hot and cold_low, outside CI (doc/cmia.md, "CMRR").
- *trim sweep*: the cmrr deck at all 32 codes at tt, 27 C and 3.3 V, outside CI
  (doc/cmia.md, "CMRR").
- *trim levels*: ``signoff sim signoff/cmia.toml trim_levels --schematic`` at seven corners,
  outside CI (doc/cmia.md, "TRIM inputs").
- *vce on 548aec2*: ``signoff sim signoff/cmia.toml vce --schematic`` at seven corners on
  commit 548aec2, with the supply outage run (doc/cmia.md, "Results").

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 28 30

   * - ID
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - DR1
     - rppd_leg_long can't be caught on spec:cmrr; a 5 % leg among 200 moves R1 by 2.5e-4
     - medium
     - R1 and R3 of 6 to 8 series legs; the fault targets spec:cmrr_corners
     - the rppd_leg_long faults in *cmia signoff* on cmrr_corners and on cmrr, caught
       (the trim runs to code 31 and leaves 47 to 50 dB); the fault patches the netlist
       writer until the layout exists (pending arraysizer:trim)
   * - DR2
     - a cascode gate that rises with VDD puts 2.00 V across Q4 at start-up
     - high
     - every cascode of an HBT's collector chain is gated from the emitter side: MC1 at B4,
       the folded cascode MFCk at Xk
     - tests/test_topology.py (test_collector_chains_are_cascoded_from_the_emitter_side);
       the vce bench in *vce on 548aec2*: Q41 at most 1.28 V (cold_low, 10 ns ramp)
   * - DR3
     - the vce bench breaks under a layout fault; a VBIC npn has no vce probe
     - medium
     - vce as a command bench on $SIGNOFF_NETLIST that counts the HBTs against sizing.json
       (hbt_count, 5 for exccii)
     - benches/vce.py, tests/test_vce.py (a missing instance, a garbled line, a count
       mismatch); the cascode_removed fault in *cmia signoff*
   * - DR4
     - the 40-sample CMRR statistic scatters
     - medium
     - the tool predicts the statistic's distribution and pass probability, from sigma of
       cm_ratio: the rppd pair term of the kit's r3_cmc mismatch parameters and the conveyor
       beta term of 20 seeded mismatch runs; the cmrr bench prints each sample's signed ratio
     - tests/test_equations.py (seeded numpy draw); tests/test_mismatch.py (the pair term by
       hand); the cm_spread row in *cmia signoff*: measured sigma over the tool's 0.93,
       within 0.5 to 2
   * - DR5
     - the project can't mark the locked cmrr row out of reach
     - medium
     - three attempt records in doc/attempts/
     - not built yet (release 2)
   * - DR6
     - predictions made before layout are held to the extracted cell (wiring on Y and Z)
     - high
     - arraysizer.model.postlayout adds the extracted wiring C to the device tables taken
       with pre_layout=0; a Z output's coupling to its own cascodes' sources is left out,
       since the cascode returns that current to Z
     - tests/test_predictions.py (hand-written netlist); *signoff*: cy_err at most 6.9 %,
       cz_err at most 1.3 % (limit 20 %). Before the cascode fix cz_err was 10.5 to 11.2 %
   * - DR7
     - beta with X loaded mixes in Rx; Rx needs RE, RB/(beta + 1) and the stack term
     - high
     - vyvx measures beta with X unloaded at AC; Rx from re4 at AC and B4's impedance
       through Q4's base
     - tests/test_model.py, tests/test_predictions.py; *signoff*: beta_err at most 0.018 %,
       rx_err at most 0.33 %
   * - DR8
     - a tha with stretch rows only can never pass
     - high
     - binding rows dc_gain, settle, fullscale in the lock
     - not built yet (release 3)
   * - DR9
     - the tool's ngspice runs fail with PDK unset and HOME empty
     - high
     - the runner sets PDK and copies the kit's .spiceinit into each run folder
     - tests/test_runner.py
   * - DR10
     - a stacked npn cascode puts 3.26 V across two HBTs
     - high
     - hv nmos cascode MC1 on Q1; Q4's collector folded; no HBT stacked on another
     - tests/test_topology.py (test_no_hbt_is_stacked_on_another); the vce bench in
       *vce on 548aec2*: at most 1.48 V (QR settled, cold_low), Q41 at most 1.28 V
   * - DR11
     - the area budget counts bodies, not footprints
     - medium
     - rppd_array reports its footprint; the tool sums footprints
     - not built yet (release 2)
   * - DR12
     - bandwidth ignores rppd body capacitance
     - high
     - the tool models it, half of each body at the Y nodes; R1 x body area is 17.8 kohm x
       2,491 um2 = 4.4e7 ohm um2, under the 2e8 of the finding
     - tests/test_cmia.py (the body capacitance and resistance of one R1 leg against an
       ngspice run of the kit's rppd); the bandwidth row in *cmia signoff*: at least
       24.7 MHz (slow_hot)
   * - DR13
     - supply budgeted at tt only
     - medium
     - budget at the worst corner; the tool predicts each variant's supply at every corner
     - tests/test_predictions.py (test_supply_of_each_variant_against_an_operating_point):
       within 0.2 % at tt; the supply row in *cmia signoff*: at most 1.058 mA (hot_low);
       *cmia crossings*: at most 1.288 mA
   * - DR14
     - cascode_removed on Q4 may escape
     - medium
     - the patch removes Q1's collector cascode MC1 from conveyor 1 in the amplifier's
       netlist writer
     - the cascode_removed fault in *cmia signoff*: spec:vce fails with 2.80 to 3.62 V on Q1
   * - DR15
     - a 40/1 um pmos mirror has -62 mV of headroom at 80 uA, 2.97 V, 125 C
     - high
     - every MOS is sized by the margin check over 10 to 80 uA at all seven corners
     - tests/test_sizing.py (cases past each margin); *signoff*: vds_margin at least 61 mV
       (hot_low), rx_err at most 0.33 % over 10 to 80 uA
   * - DR16
     - Q4's collector chain does not fit at cold_low (3.13 V against 2.97 V)
     - high
     - Q4's collector folded: MPFk (4 IB) feeds C4k, MFCk (gate at Xk) carries the signal to
       a wide-swing cascoded nmos mirror
     - tests/test_topology.py; *signoff* at cold_low: beta 0.99389 (predicted 0.99376),
       vds_margin 74 mV, VBC +0.104 V
   * - DR17
     - a trim step that passes the cmrr row reliably does not fit the area
     - medium
     - an rppd interpolating divider across one segment; budget for a 95 % chance
     - tests/test_trim.py (the step at its 2.0e-4 edge, codes at both ends, a ratio just past
       each step boundary in both signs); the cmrr row in *cmia signoff*: 77.2 dB trimmed
       over 40 samples, residual at most 8.9e-5
   * - DR18
     - rppd_leg_long escapes cmrr_corners at the old leg rule's limit
     - medium
     - half-range under 0.7 x (5 % x Rbody / R / legs) - 0.18 %, 6 to 8 legs
     - tests/test_trim.py (the rule at its edge; a leg 5 % long predicted under 55 dB
       trimmed); the rppd_leg_long faults in *cmia signoff*, as DR1
   * - DR19
     - the trim switch's on-resistance moves the trimmed ratio by -5.0e-4 at slow_hot
     - medium
     - an always-on switch of the same size in series with Y1; with the two-level switches
       of issue 11, two in series
     - the cmrr_corners row in *cmia signoff* (code set at 27 C, least 82.8 dB at tt); the
       40 samples at slow_hot, hot_low, cross_hot and cold_low in *trim samples*
   * - DR20
     - rsil drifts a trimmed correction by 3 to 4 steps over temperature
     - medium
     - rppd interpolating divider
     - the cmrr_corners row in *cmia signoff*, every corner with its 27 C code
   * - DR21
     - Q1's cascode gate at C4 raises start-up VCE to 1.61 to 1.82 V
     - medium
     - Q1's cascode gate at the loop top B4; MC1 sized wide (8 fingers of 20/0.5 um) to keep
       Q1's VBC under +0.2 V
     - tests/test_topology.py; *signoff*: vbc at most +0.172 V (slow_hot); *crossings*:
       at most +0.185 V; the vce bench in *vce on 548aec2*: at most 1.28 V, on Q41 after
       the 10 ns ramp
   * - DR22
     - the amplifier's sign-off after R and C extraction would take about 94 minutes on 2
       cores against its 35
     - medium
     - the layout starts with its cost (issue 19): three placed conveyors with R1 and R3
       extracted, every bench and fault timed, the levers of architecture section 11
     - pending cmia:spec:area and the layout rows; not built yet
   * - DR23
     - the Verilog-A check cannot pass as written: no TRIM pins, a leftover that wiring moves
       by its own size
     - medium
     - the model carries TRIM[4:0]; the leftover is printed and gates nothing (issue 22)
     - pending arraysizer:veriloga; not built yet
   * - DR24
     - tha-sef misses its settle row: 6.91 tau and the slew take the whole track phase
     - high
     - I_T from the sum at the worst corner (architecture section 3.4)
     - pending tha:*; not built yet
   * - DR25
     - tha-boot's rail passes 1.2 V at 125 C, and its switch's gate to bulk reaches 1.7 V
     - high
     - a temperature-flat 1.1 V rail and an isolated p-well bulk (architecture section 3.4)
     - pending tha:* and tha:spec:lv_terminal_v; not built yet
   * - DR26
     - chip 3 at 14 dB and 25 MHz sits at the conveyors' ceiling
     - medium
     - chip 3's row is 20 MHz; the tool runs on targets/chip3.toml first
     - pending arraysizer:retarget; not built yet
   * - DR27
     - under differential overload one way R5 and R6 draw 57 uA from VREF, the buffer's class
       A source runs out, VREF falls to 0.91 V and the output folds back, to the wrong sign at
       a cold crossing
     - high
     - a class AB output: the floating pair and its gate stacks, 2 IB at rest in each output
       device, the source sized by the tool for the resistors' current at 20 times full scale
       (356 uA, 5 units)
     - the overload row in *cmia signoff*: least 1.20 full scale (cold_low), against 1;
       1.10 at the 32 crossings (doc/cmia.md, "Crossings"); tests/test_vref_buffer.py
   * - DR28
     - VREF's loop loses its phase margin with capacitance on the pin: 62 degrees with none,
       8.6 with 1 nF
     - high
     - RS, 10 kohm, between VBUF, where the loop and the loads are, and the pin
     - the vref_loop and vref_loaded_bandwidth rows in *cmia signoff*: least margin 62.2 degrees (cold_low),
       least bandwidth 15.6 MHz with 10 pF or 1 nF on VREF (slow_hot);
       tests/test_vref_buffer.py holds the margin at tt with 100 pF (66.1 degrees) to the
       step's overshoot (4.7 %, 65.1 degrees for a second-order loop) within 10 degrees
   * - DR29
     - the output at zero input is -0.45 uA at tt and -1.58 uA at slow_hot
     - medium
     - the Z cancellation built of replicas of the C4 source and the X sink, Y1's copy of the
       tap's resistance and the base-current mirror into Y3 (DR31). What is left is the E1
       sink's Vds against the X sink's (hot) and Z-'s nmos copy (cold); the tool predicts the
       offset within 0.05 uA
     - the offset row in *cmia signoff*: -0.58 to +0.31 uA (-1.49 to +0.50 before); pending
       cmia:spec:offset; *offset study*; tests/test_offset.py
   * - DR30
     - the 125 C crossings reach 1.290 V of VCE; 1.2 V logic reads code 31 as 0 and a pin at
       mid-supply draws up to 145 uA
     - low
     - doc/cmia.md states the TRIM input levels and currents; the inputs are unchanged
     - the trim_levels bench (*trim levels*); the vce bench at the 32 crossings with the class
       AB buffer, outside CI: at most 1.281 V at 125 C and 1.316 V at -40 C (doc/cmia.md,
       "Crossings")
   * - DR31, R1
     - the offset row still fails at three corners, and only the seven corners were run
     - high
     - none that fits the cell yet: a cascode on ME1 with the copy cascodes at twice the
       length meets the row (-0.28 to +0.23 uA) but leaves ME1's cascode in triode from
       IB = 40 uA; conveyors sized for the amplifier's IB range are the way
       (doc/attempts/offset.md)
     - *offset study*; the op bench at the 32 crossings (*cmia crossings 33*); pending
       cmia:spec:offset
   * - DR31, R2
     - the stack source's cascode may leave too little headroom at IB = 80 uA, 2.97 V, cold
     - high
     - none needed: the tool's margin check holds every MOS 50 mV out of triode at seven
       corners from 10 to 80 uA, and the stack's cascode is no exception
     - the vds_margin row in *signoff*: least 59.4 mV, on the stack's cascode itself at
       80 uA and slow_hot; the tool's margin check
   * - DR31, R3
     - Z-'s cancel sink without a cascode would repeat the length-modulation error
     - high
     - none needed: it has the nmos cascode on VBN that its replica diode has
     - tests/test_topology.py (test_each_z_cancellation_is_built_of_replicas_of_the_fold_source_and_the_x_sink)
   * - DR31, R4
     - Z-'s pmos mirror is not in the replica's path, and its error is gained into OUT
     - medium
     - none; it is the cold term of the offset, about +0.3 uA; longer copy cascodes remove
       it (attempt 4) and wait for the hot term's fix
     - *offset study*; the tool's prediction carries it (tests/test_offset.py)
   * - DR31, R5
     - the base-current mirror's ratio is fixed while Rx moves with temperature and corner
     - medium
     - none; the tool derives the ratio at tt from its own R5, R6 and Rx at each build
       (11/4 for 2.71), and its prediction, which carries each corner's Rx and base current,
       agrees with the op bench within 0.05 uA at seven corners
     - tests/test_offset.py; the offset row in *cmia signoff*
   * - DR31, R6
     - the Z+ replica and the X-gated cascode move Rz and Cz, and X feeds Z+ through its Cgd
     - medium
     - none needed: the tool's replica tables carry the new devices
     - the rz_err and cz_err rows in *signoff* (0.05 % and 4.0 %); the ac rows in
       *cmia signoff*
   * - DR31, R7
     - the bandwidth margin shrinks: the tool's target is now 15 MHz of prediction
     - medium
     - the ac bench is the gate, and its least is quoted; the model's gap (about 20 %) is
       issue 19's item
     - the bandwidth row in *cmia signoff*
   * - DR31, R8
     - Z+ leaves compliance above about X + Vt, where the X-gated cascode enters triode
     - low
     - none; OUT is held at 1.2 V, and the swing row (stretch) already misses at 5 uA
     - the swing row in *cmia signoff*
   * - DR31, R9
     - the tap copy matches only the reset code; it adds noise and a pole at Y1
     - low
     - none; codes 8 to 22, which the 40 samples chose, keep 0.77 to 1 of the middle's
       resistance; RY is rppd as RD is; the noise row is a stretch row
     - the noise row in *cmia signoff*
   * - DR31, R10
     - the base-current mirror runs at tens of nA, in weak inversion
     - low
     - none at the corners; 4/2 um units, four to eleven
     - the cmrr row's 40 samples in *cmia signoff* carry its mismatch
   * - DR31, crossings
     - with IB at 15.3 uA at tt the overload figure falls to 0.969 at the eight crossings at
       -40 C with wcs passives (1.10 before the replicas); the offset passes 0.5 uA at the
       eight crossings at 125 C and 2.97 V
     - medium
     - none yet: more IB needs supply that the hot crossings already use; both stand in
       signoff/pending (cmia:spec:overload, cmia:spec:offset)
     - *cmia crossings 33*
   * - issue 6, case 1
     - tha-boot's boost capacitor charged from VDD stresses a 1.2 V gate oxide
     - high
     - boost rail of at most 1.2 V; a bench on sg13_lv terminal voltages
     - pending tha:spec:lv_terminal_v (rule in doc/tha.md)
   * - issue 6, case 2
     - tha-sef's npn13G2 have no VCE check (1.55 V at full scale)
     - high
     - the vce bench runs on tha-sef
     - pending tha:spec:sef_vce
   * - issue 6, case 3
     - the fullscale row reports the bench's own amplitude
     - high
     - the sfdr bench checks the held-sample gain to each end
     - pending tha:spec:fullscale_gain
   * - issue 8, probe 1
     - release 1 at -40 C and 2.97 V: the stack source leaves saturation, beta 0.70 to 0.87
     - high
     - the loop tops out one Vbe above Y at B4 (Q5 gone); every MOS sized by the margin check
     - *signoff*: beta_err at most 0.018 % at all seven corners; *crossings*: beta 0.9939
       to 0.9947, least margin 55 mV
   * - issue 8, probe 2
     - release 1 at slow_hot: Q41 and Q42 at VBC +0.31 to +0.33 V
     - high
     - the folded cascode holds C4 at X + Vsg: Q4's VBC is Vbe - Vsg
     - margins bench in *signoff*: Q4 never the largest VBC; the tool gives Q4 -0.46 to
       -0.27 V over the seven corners and 10 to 80 uA
   * - issue 8, probe 3
     - release 1's Z- output uncascoded: alpha moved 3.5 % per volt, within 1 % only from
       0.9 to 1.5 V
     - low
     - every Z output and every reference diode that feeds one is cascoded
     - tests/test_topology.py (test_every_z_output_is_cascoded_on_both_sides); the zspan
       row in *signoff*: at least 2.3 V (limit 1.5 V)
   * - issue 8, probe 4
     - an hv nmos cascode stacked on Q4 needs a 3.39 V gate at cold_low
     - high
     - folded collector (DR16)
     - as DR16
   * - issue 8, probe 5
     - the release 1 cell draws 21.5 IB; one X draws 325 uA (Z+) or 453 uA (Z-) at 40 uA
     - medium
     - the generator writes the one-X variants exccii_zplus and exccii_zminus
     - tests/test_predictions.py: 448 uA (11.2 IB) and 533 uA (13.3 IB) at tt against an
       op run within 0.2 %
   * - issue 10, crossing 1
     - the amplifier's first sizing held the seven corners, but drew 1.587 mA at 3.3 V at ff,
       res bcs, 125 C, a crossing the lock does not list (its hot corners all have res wcs)
     - high
     - the tool checks the supply at the 16 crossings at 125 C and sets IB by the worst
     - *cmia crossings*: at most 1.288 mA; the tool's budget there is 1.294 mA
   * - issue 10, crossing 2
     - the same sizing left E1 0.290 V at fs, res wcs, 2.97 V, -40 C, under the 0.3 V of
       architecture section 3.2
     - medium
     - the tool bounds R1 and R6 by E1's headroom at the 48 cold crossings
     - *cmia crossings*: at least 0.3008 V; the e1_headroom row in *cmia signoff*
   * - issue 10, crossing 3
     - Q4's VCE peaked at 1.50 V about 50 ns after a 10 ns supply ramp at ss, 3.63 V, -40 C,
       a crossing; 1.41 V at cold_low. The IB port overshoots while the conveyor's pmos bias
       is still off, the X sink pulls X low, and C4 sits one Vsg of the folded cascode above X
     - high
     - the folded cascode is 8 units (240/0.5 um) in every conveyor, the exccii cell
       included; doc/cmia.md lists the other changes tried
     - the vce row in *vce on 548aec2*: Q41 at most 1.28 V; exccii signed off again with it
   * - issue 11, net clash
     - the first trim netlist named the decoder's outputs D0 to D31, and D1 was already the
       buffer's mirror node: the op deck found no operating point, and without the divider
       VREF settled at 0.34 V
     - high
     - the trim's nets have names of their own
     - tests/test_cmia.py (test_the_multiplexer_shares_only_its_ends_with_the_analog_part)
   * - issue 11, review 1, R1
     - with the switch gates on the pins, a pin at 3.3 V with VDD at 2.97 V lowers the Y2
       chain's on-resistance against Y1's
     - high
     - two inverters a bit drive the gates from the cell's own supply
     - tests/test_cmia.py: no switch gate hangs on a pin
   * - issue 11, review 1, R2
     - five switches a side (the binary tree) drift from the 27 C trim with the conveyors'
       beta mismatch
     - medium
     - two levels of switches (review 2)
     - *trim samples*: 57.8 dB at slow_hot with the tree (trimmed sigma 1.33e-4), 59.7 dB
       with two levels (1.0e-4); cold_low 66.9 dB
   * - issue 11, review 1, R3, and review 2, R7
     - the switches' thermal noise adds to the input noise
     - low
     - none; the noise row is a stretch row and already missed
     - the noise row in *cmia signoff*
   * - issue 11, review 1, R4, and review 2, R3
     - the decoder's devices slow every transient and may not fit CI
     - medium
     - two levels of switches with 131 MOS against the one-hot's 323; the vce bench runs the
       input steps after the fast ramp only, with 0.5 us holds after 2 us
     - tests/test_vce.py (only the fast ramp carries the steps); the CI time in README
   * - issue 11, review 1, R5, and review 2, R1
     - the trim's capacitance on IN2, whose node already peaks near 16 MHz, lowers the
       bandwidth from 27.7 MHz at tt (untrimmed) to 17.4 MHz, and the tool's model does not
       see it; wiring will add more
     - medium
     - none yet; the 10 MHz row holds at 15.2 MHz (slow_hot) on the schematic; the layout
       issue must add the wiring and may swap the two levels (GROUPSELECT at the taps)
     - the bandwidth row in *cmia signoff*; pending cmia:spec:bandwidth
   * - issue 11, review 1, R6
     - an open TRIM pin floats its gates and leaves an inverter at mid-rail
     - low
     - a 0.5/20 um holder on each pin gives the reset code; a driver against them sources
       about 7 uA a pin, and VDD 2.3 uA more at code 15
     - tests/test_cmia.py (test_an_open_trim_pin_is_pulled_to_the_reset_code); an op run at
       codes 15 and 16 outside CI
   * - issue 11, review 1, R7, and review 2, R5
     - a swapped select or level still passes LVS and signoff, which read only codes 0 and 31
     - medium
     - the generator's code-to-tap map is tested for all 32 codes; a 32-code sweep at tt
       was run once outside CI; no fault entry, the plan's section 7 names none
     - tests/test_cmia.py (test_each_code_joins_y2_to_its_own_tap_through_two_switches);
       *trim sweep*
   * - issue 11, review 2, R2
     - two slow_hot samples found no DC point at 27 C without rshunt in the cmrr bench's deck
     - medium
     - rshunt = 1e12 for every simulation of the cell (signoff/cmia.toml), after the op
       deck also failed at fast_cold; a supply ramp of sample 18 at the production point
       without it settles at VREF 1.222 V and 0.830 mA, so the cell starts; ngspice named
       inner nodes of R3 and R5, and the cause is not found
     - *trim samples*: 40 of 40 at slow_hot and cold_low with it; *cmia signoff* and the
       *cmia crossings* with the trim, every run
   * - issue 29, outage
     - after a supply outage PBC sits under ground; on a 200 ns return conveyor 3's Q41
       reached 1.68 V
     - high
     - MCP, 10 pmos units from PBC to VDD, in every conveyor
     - *vce on 548aec2*: after the outage Q41 at most 1.184 V (cold_low)
