Design review findings
======================

Each row gives a failure case, its fix and the test or run that covers it.
Rows R1 to R9 come from the review of the plan, S1 to S6 from the second
review of the plan, R10 to R15 from the review of the first drawn body,
C1 to C11 from the review of the choice of the widened body, F1 to F12
from the review of the compact floorplan, B1 to B10 from the review of
the bias cell, and B11 to B20 from the review of its revised swing
reference.
The figures of the S rows are the review's own and were not simulated here.
A covering test that is not built yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 14 22 7 26 18 10

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
     - Test exists
   * - R1
     - Lower tree levels do not steer fully
     - With 2 µm tree devices and PMOS loads, tessera_maj3_1 at A = 0,
       B = C = 1 swings 0.163 V at ss 125 °C, and tessera_mux2_1 swings
       0.221 V. A chain of bottom-level inputs decays.
     - high
     - The steering rule sizes the tree. The first body was drawn with 4 µm
       tree devices, an 8/0.5 µm tail and rppd loads. The 0.277 V that the
       plan's probe gave for these sizes was VDD less the lower output. The
       differential swing of the same vector is 0.242 V at ss 125 °C, under
       the 0.25 V of the rule (R10), and the body was widened (C1).
     - Steering bench, and signoff's logic check at the stated levels
     - Steering bench exists; the logic check waits for Liberty and the bias fixture
   * - R2
     - Zero-crossing Liberty disagrees with single-ended re-simulation
     - A buffer with 1 µm PMOS loads at tt and 20 fF has a zero-crossing
       delay of 118.7 ps, while Y alone crosses its mid-swing at 100.2 ps
       rising and 157.6 ps falling. Every arc would fail signoff's
       re-simulation.
     - high
     - Linear loads, which kept each output's mid-swing crossing within
       1.8 ps of the zero crossing in the probe run. The characteriser
       reports that gap at every point. If the gap cannot be held, the
       differential Liberty carries single-ended tables for each pin.
     - Edge bench on tessera_buf_1 (edge_symmetry), and signoff's arcs check
     - The edge bench exists. On the extracted compact body with the bias
       cell the gap is 19.2 % at tt and 17.3 % at ss at 250 ps and a
       fanout of four, so the linear loads do not hold it and the row is
       on the pending list; the arcs check waits for the characteriser
   * - R3
     - Power-grid via stacks short tessera Metal2
     - The platform's grid drops a via stack with pads on Metal2 to Metal5
       on every rail under every TopMetal1 stripe, and the detailed placer
       does not see it. A 10 µm cell lands under a stripe with a chance of
       about 16 % and its Metal2 columns short to a rail.
     - high
     - The cell alone cannot avoid it: its Metal2 columns cross the middle
       VDD rail and reach over the inner half of each VSS rail, where the
       LO column ties to VSS. The flow snippet must place hard placement
       blockages for tessera cells under every TopMetal1 stripe. The
       snippet is not built yet.
     - A test on the routed database that no tessera instance overlaps a
       power-grid via, and signoff's routed check
     - Not built yet, on the sign-off pending list
   * - R4
     - Optimiser rewires one leg of a pair
     - Pin swapping in repair_timing treats A and C of tessera_maj3_1 as
       equivalent and swaps their nets without A_N and C_N. Routed LVS
       compares with the database's own netlist and passes.
     - high
     - The flow snippet sets dont_touch on every tessera instance and on
       every net at a tessera signal pin or VBN, sets SKIP_PIN_SWAP=1,
       SKIP_GATE_CLONING=1 and DONT_BUFFER_PORTS=1, and builds no clock
       tree on an MCML net.
     - Equivalence of the routed netlist with the netlist the flow started
       from, and a structural test that no kit cell sits on an MCML net
     - Not built yet, on the sign-off pending list
   * - R5
     - Tail headroom and load range at the current limit and at −40 °C
     - The tail had 27 mV to spare at 40 µA and ss 125 °C and left
       saturation by 18 mV at 52 µA. The PMOS load bias fell to 0.18 V at
       ss −40 °C, under its 0.2 V floor.
     - high
     - The tail is drawn at 8/0.5 µm. VBN will come from a replica with the
       full stack, so every tail sits at the replica's drain voltage.
       Resistor loads need no load bias. The bias and headroom benches also
       run at ss −40 °C and 52 µA.
     - Headroom bench (tail drain minus saturation voltage at least 0.1 V)
       and bias bench
     - Headroom bench exists, at tt and ss from −40 °C to 125 °C with the low-resistance corner; the bias bench comes with the bias cell
   * - R6
     - PMOS loads leave the triode region
     - At tt and 0.30 V swing a 1 µm PMOS load was 26 mV from saturation,
       and it saturated at ss −40 °C. The falling edge slowed, which feeds
       R2.
     - high
     - Linear rppd loads of about 7.5 kΩ, drawn in the body, with the
       regulated swing fixed at 0.30 V and 0.25 V as the least.
     - Edge bench and steering bench
     - Both exist; edge_symmetry is missed (R2)
   * - R7
     - Characterisation exceeds the CI budget
     - 29 arcs at 16 points and 14 bisected constraint tables need 3,600
       to 4,500 transients over two corners, about 2 h on two cores,
       against the 60 min limit.
     - high
     - Three-by-three tables with extra points only at bends, single-point
       constraints bisected to 5 %, about 700 runs in all, and a budget of
       runs times measured seconds per run. CI prints the time of every
       stage, and the whole run is timed once on two cores.
     - Stage times printed by CI, and the run timed on two cores
     - Stage times exist; the budgets of characterisation and of the
       routed block wait for those stages
   * - R8
     - Bias fixture current counted as cell leakage
     - A fixture that feeds the bias cell from the cell's VDD adds at least
       90 µA to the 40 µA of tessera_buf_1, so the arcs check fails or
       every power figure is three times too high.
     - medium
     - The fixture's bias cell has its own supply node (VDDB), in the
       sign-off configuration and in the characteriser alike.
     - Comparison of leakage with I_tail × VDD at one point, and signoff's
       arcs check
     - Not built yet, on the sign-off pending list
   * - R9
     - Delay compared with the wrong cell
     - A lone single-level buffer (59 ps) was compared with sg13g2_buf_1
       (76 ps). The programmed body takes 93 to 106 ps at tt.
     - medium
     - The programmed body is compared with sg13g2_buf_1, sg13g2_mux2_1 and
       sg13g2_xor2_1 at equal load. It is expected to lose to the buffer
       and beat the multiplexer.
     - Comparison table of the datasheet, from characterised Liberty at
       equal load
     - Not built yet, on the sign-off pending list
   * - S1
     - Abutting cells of different bias cells short their VBN nets
     - A design of the demonstrator's size (351 unit cells) needs two bias
       cells. The placer puts a VBN_0 cell beside a VBN_1 cell, their
       Metal3 bars join the nets, and two amplifiers drive one node.
     - high
     - The conversion counts tails and assigns bias groups of at most 256
       unit cells, each with its own bias cell and net. Each group is kept
       in its own placement region, with a gap or a spacer cell without VBN
       bars between groups.
     - LVS of a block with two bias cells
     - Not built yet, on the sign-off pending list
   * - S2
     - Equivalence passes wrong complement pins
     - A conversion that ties both A and A_N of tessera_buf_1 to n_N still
       passes, because the model reads only A and LVS follows the netlist.
       Both gates of the pair see one voltage and Y is undefined.
     - high
     - At every MCML instance the equivalence run also proves that each _N
       input is the complement of its true input, in the converted and in
       the routed netlist.
     - Equivalence with the complement proof, and a half-swapped pair as a
       planted fault
     - Not built yet, on the sign-off pending list
   * - S3
     - Low-resistance loads are never simulated
     - The corners hold only typical and high resistors. Slow transistors
       with low resistors carry about 20 % more current (40 µA against
       33 µA at ss and 1.08 V), which lowers the tail drain and raises the
       leakage of off devices.
     - medium
     - The bias, steering and headroom benches also run with the kit's
       low-resistance corner (res_bcs) at tt and ss and at all three
       temperatures, held to the same limits.
     - Bias, steering and headroom benches at res_bcs
     - Exists: the bias, steering and headroom benches run at the corners tt_rlow and ss_rlow
   * - S4
     - Permitted VBN ripple and VSS drop take the swing below 0.25 V
     - The 10 mV ripple costs about 27 mV of a 0.27 V swing at ss, so a
       worst vector falls to 0.243 V while each row passes alone. 256 cells
       draw 10 mA through VSS, so every shared ohm takes another 10 mV from
       a remote tail.
     - medium
     - A VSS-drop limit holds for the cells of one bias cell. The steering
       bench runs with the tail's gate-source voltage reduced by that drop
       plus the 10 mV ripple and still requires 0.25 V.
     - Steering bench with the reduced tail bias
     - Not built yet, on the sign-off pending list
   * - S5
     - High-fanout MCML nets are not buffered
     - tessera_inv_se hides load in synthesis. After conversion one
       tessera_tocml_1 clocking 64 flip-flops drives about 0.64 pF through
       7.5 kΩ and needs over 8 ns per phase, and dont_touch stops any
       repair.
     - high
     - After removing the inverters, the conversion builds tessera_buf_1
       trees, clock and reset included, to a characterised
       max_capacitance before it sets dont_touch. The routed block is
       checked against that limit again.
     - max_capacitance check of the converted netlist and of the routed
       block
     - Not built yet, on the sign-off pending list
   * - S6
     - Start-up passes with one cell and fails with 256
     - The start-up row names no load. The 256 tails add about 13 pF to
       VBN, so a bias cell with 3 pF and 3 µA takes 2.7 µs to charge VBN,
       past the 2 µs limit that one cell meets.
     - medium
     - The start-up bench runs with 1 and with 256 unit cells plus VBN
       wiring at every corner of the bias bench, and reports the longer
       time as bias.start_us.
     - Start-up bench at 1 and 256 cells
     - Exists: the bias bench (start_up)
   * - R10
     - The steering figure ignored the droop of the higher output
     - The probe printed VDD less the lower output, 0.277 V at ss 125 °C.
       Leakage pulls the higher output down by 0.035 V, so the three-level
       worst vector (bottom input deciding) swings 0.242 V differentially.
       tessera_maj3_1 on the drawn body gives 0.242 V at res_wcs and
       0.231 V at res_bcs.
     - high
     - The steering rule and the row worst_vector_swing are on
       \|Y − Y_N\|, and the row high_level holds the higher output within
       0.05 V of VDD. Two fixes are compared on extracted layout: top and
       middle pairs of 6 µm with 1 kΩ under the tail and a 0.33 V swing, or
       two cascaded two-level stages.
     - Steering bench (worst_vector_swing, high_level) at every corner,
       temperature and bias error
     - Exists
   * - R11
     - The tail moves 20 % to 32 % for 25 mV of bias or VSS error
     - 10 mV of VBN ripple or VSS drop costs 14 mV to 17 mV of swing at
       ss 125 °C and 38 mV at −40 °C. tessera_mux2_1 falls to 0.249 V at
       −10 mV, and 256 cells draw 10 mA through the VSS rails.
     - high
     - worst_vector_swing, high_level and tail_headroom hold at
       vbn_error_mv of −10, 0 and +10, bias_ripple is 5 mV at most, and the
       bias scheme keeps ripple and VSS drop inside 10 mV. The bias is
       replica-regulated, never a fixed current.
     - Steering and headroom benches with vbn_error_mv, the bias bench
       for ripple, and the pending row review:R11_ripple_drive
     - Steering and headroom benches with vbn_error_mv exist. The bias
       bench drives its 256 cells from ideal 0.33 V ramps of 100 ps and
       meets bias_ripple; driven by tessera_buf_1 the ripple fails the
       5 mV row, which stays open on the pending list under
       review:R11_ripple_drive
   * - R12
     - Narrow top pairs lose the latch's hold
     - With GATE off at ss 125 °C and D against Q, 2 µm top pairs let Q
       fall from 0.306 V to −0.306 V within 12 ns. 3 µm pairs hold only
       0.241 V at res_bcs.
     - high
     - The top level is not narrowed for speed, and the hold vector joins
       the steering bench. tessera_latch_1 is drawn as a program of the
       body so that the bench measures its extracted netlist.
     - Hold vector of the steering bench, and signoff's logic check of
       tessera_latch_1
     - The DC hold vector exists in the steering bench; the logic check and a hold under a switching D wait for the latch issue
   * - R13
     - The speed budget missed the middle-level arc
     - The worst tessera_mux2_1 arc is S on the middle level, 1.24 to 1.34
       times the top-level arc, so the plan's capacitance budget gave about
       1.08 times sg13g2_mux2_1, not 1.0.
     - high
     - The row mux2_speed bounds the worst arc of every input at 1.5 times
       sg13g2_mux2_1 at a fanout of one, with 1.0 at fanouts of one and four
       as a goal (mux2_speed_goal).
     - Speed bench with tessera_mux2_1 and sg13g2_mux2_1 in one deck
     - The speed bench exists; the row is missed (2.05 at tt, pending)
   * - R14
     - The area rows measure the wrong box (claim found wrong)
     - The claim was that signoff's area figure is the prBoundary area, so
       a limit for the bounding box passes two sites too many.
     - wrong
     - None needed. The figure of a specification row is the bounding box
       (46 sites are 22.22 µm by 8.00 µm with the tap pSD and the rail
       halves), and the rows body_area and body_area_goal are written in
       those terms.
     - signoff's spec check of body_area on tessera_mux2_1
     - Exists: the row is measured in every sign-off run
   * - R15
     - Output columns over the loads short two stubs
     - In the compact sketch the hold-gate stubs at y = 1.285 µm and
       6.275 µm cross the load-head Metal1 (1.07 µm to 1.33 µm and 6.23 µm
       to 6.49 µm).
     - low
     - The compact body moves the load heads or jogs the stubs before it
       puts the outputs over the loads.
     - drc and lvs of the compact body
     - Not built yet: the compact body is not drawn
   * - C1
     - The drawn body misses the steering rule; widened three-level body or
       two cascaded two-level stages
     - On extracted netlists, the 4 µm body swings 0.217 V at ss 125 °C,
       res_bcs, −10 mV (tessera_ao21_1, bottom input deciding), and 0.209 V
       in the worst of 30 mismatch samples.
     - high
     - The widened body is chosen: top and middle pairs 6 µm, bottom 4 µm, a
       1.75 µm rppd (about 1 kΩ) under the tail, 0.33 V regulated swing. It
       keeps every three-input function in one stage at one tail current and
       was drawn in 55 sites, 39 in the compact floorplan. At equal swing the
       two-stage body holds the rule too and its two-input cells are about
       32 % faster (C2), so it stays the fallback if the compact widened body
       misses mux2_speed (C6).
     - Steering and headroom benches on the drawn cells, sign-off at every
       corner, temperature and error; study/body for the comparison
     - Exists: 0.2531 V least swing, 0.0375 V droop, 0.1215 V margin
   * - C2
     - The two-stage body was compared at 0.30 V, the widened body at 0.33 V
     - At 0.33 V the two-stage body with 1 kΩ tails swings at least 0.2576 V
       over every corner including tt 125 °C, against 0.2532 V for the
       widened body, and its mux2 takes 220 ps against 324 ps at tt and a
       fanout of one. Its maj3 takes 525 ps against 397 ps, and its
       three-input cells draw two tail currents.
     - high
     - The comparison is redone at equal swing in study/body, and the choice
       is weighed on three-input delay, current and area (for the widened
       body) against two-input delay and mux2_speed (for the two-stage body).
     - study/body sweep with the candidates two_33 and two_rt_33 and the
       corner tt_hot
     - Exists (study run, not gated)
   * - C3
     - Mismatch at the hottest low-resistance corner takes the swing under
       0.25 V
     - At tt, res_bcs, 125 °C and −10 mV the widened body's least sample is
       0.2383 V, 22 of 30 under 0.25 V; at 0 mV 0.2487 V, 1 of 30 under. The
       row swing_mismatch is defined at the typical corner with no error,
       where the least sample is 0.2889 V, so the row is met.
     - high
     - None in the body yet: the two-stage body misses there as well. The
       compact floorplan and the bias cell must not take margin from this
       corner, and the gap is kept on the pending list.
     - steering bench with 30 samples at tt_rlow, 125 °C
     - Run once by hand; on the pending list (review:C3_hot_mismatch)
   * - C4
     - A swing reference that scales with VDD loses the rule at ss
     - The plan allows a resistor divider of VDD. Scaled to 0.33 V at
       1.2 V it gives 0.297 V at 1.08 V, and the widened body then swings
       0.2413 V at ss 125 °C, res_bcs, −10 mV.
     - high
     - The bias cell must regulate 0.33 V independent of the supply; the
       row regulated_swing alone (0.25 V to 0.35 V) would pass a divider.
     - Steering bench driven by the real bias cell at ss
     - Exists: the steering bench runs on tessera_bias_1, whose reference
       moves 1.6 % to 2.6 % between 1.08 V and 1.2 V; it regulates about
       0.29 V at tt and 25 °C (B5)
   * - C5
     - The study left out tt 125 °C, the worst corner
     - The widened body's margin there is 3 mV (0.2531 V in sign-off), not
       13 mV as the study's ss 125 °C figure suggested.
     - medium
     - The study runs tt_hot, and sign-off has run it from the start (the
       rows sweep temperature at every corner).
     - Steering bench in sign-off; study/body corner tt_hot
     - Exists
   * - C6
     - mux2_speed is marginal with the widened body
     - The speed bench gives 2.05 times sg13g2_mux2_1 at tt and a fanout of
       one. The plan's compact-floorplan factor (1.47 over 2.06) would give
       about 1.46 against the limit of 1.5.
     - medium
     - The compact floorplan must bring tessera_mux2_1 to 235 ps or less at
       tt and a fanout of one before the body is frozen; otherwise the
       two-stage body is drawn instead. The compact body reaches 268 ps
       (1.71 times the kit, 1.21 at ss). Its top-level arcs take 178 ps;
       the middle-level S arc sets the figure, and the floorplan levers left
       reach 246 ps at best (F5). Narrower top pairs, tried on the
       extracted netlists with the wiring kept, give 1.56, 1.48 and 1.40
       times the kit at 5, 4.5 and 4 µm, but the worst steering swing at
       tt_rlow, 125 °C and −10 mV falls to 0.2460, 0.2409 and 0.2343 V
       (0.2531 V at 6 µm). The choice between such a change with another
       steering fix and the two-stage body is open.
     - Speed bench on the compact body
     - Exists; the miss is on the pending list (review:C6_compact_speed)
   * - C7
     - The toggle rate does not decide the choice (claim found groundless)
     - The 4 µm body holds 0.25 V up to about 0.66 GHz, the widened body
       about 0.61 GHz (tt, fanout of one). Both are far from 1 GHz.
     - wrong
     - None for the choice. The toggle bench on the compact body with the
       bias cell reads 0.656 GHz at tt and 0.633 GHz at ss, so toggle_rate
       is missed and on the pending list.
     - Toggle bench (toggle_rate)
     - Exists; the miss is on the pending list
   * - C8
     - The compact floorplan at 6 µm devices lands near the limit
     - The 36-site sketch at 4 µm grows to about 45 sites at 6 µm, 43 with
       the outputs over the loads.
     - medium
     - The compact floorplan is drawn at 6 µm before anything else rests on
       it; the 36-site goal (body_area_goal) is expected to stay missed. It
       came to 39 sites (F7).
     - body_area in sign-off on the compact body
     - Exists: 150.88 µm² against 177.76 µm²
   * - C9
     - The latch's hold under a switching D has 4 mV to 8 mV of margin
     - At tt, res_bcs, 125 °C and −10 mV, with GATE off and D switching
       against Q at 1 GHz with 20 ps edges, Q − Q_N dips to 0.2537 V; the
       static hold there is 0.2784 V.
     - low
     - A transient hold vector, with mismatch, joins the latch's bench.
     - Latch bench
     - Not built yet: the latch issue; on the pending list (review:C9_dynamic_hold)
   * - C10
     - Tail current and power at 0.33 V
     - The tail draws 40.0 µA to 49.3 µA with no bias error and 53.2 µA at
       ss −40 °C, res_bcs, +10 mV; 44.5 µA nominal is 53 µW against the
       plan's 48 µW.
     - low
     - The datasheet states 53 µW; the bias cell leaves no more than 2.7 µA
       of offset current.
     - Bias bench (tail_current)
     - Exists; the offset current is larger (B3)
   * - C11
     - Records that do not match the work
     - R1 named a row C1 that did not exist, R13 said the speed bench was
       missing, the README gave the prBoundary area beside the bounding-box
       figure, and the two-stage body was said to make every three-input
       function two stages deep (a mux2 takes one).
     - low
     - Corrected in this document, the README and study/body.
     - Reading
     - Done
   * - F1
     - The committed LEF lagged the new layout
     - After the redraw, ``lef/tessera_cml.lef`` still held the 55-site
       abstract with full-height pins, so the lef and rebuilt checks failed
       and a routing probe would have read the old abstract.
     - high
     - ``make refresh`` after every layout change, before sign-off and
       before the pin-access probe.
     - rebuilt and lef in sign-off
     - Exists
   * - F2
     - Pin access on the short pins was tight
     - The cell's own Metal3 VBN strap closed the band between the two VBN
       bars on one side, and a 1.2 µm pin gave a single on-track Via2 site
       in one of four row phases on the split columns.
     - high
     - The two bars are joined in Metal2 beside the VBN drop, so the Metal3
       band is open on both sides. Pins are 1.44 µm, three Metal3 pitches,
       so at least two tracks cross each pin in every phase. The rest of
       each column is an obstruction that touches the pin, which the router
       may treat as foreign metal; the probe decides.
     - Pin-access probe block in ``study/pin_access``
     - Exists; the figures are in its README
   * - F3
     - The two gates of a middle pair run side by side
     - mid0.0 and mid0.1 (S_N and S in tessera_mux2_1) share their source
       strip, so their Metal1 stubs run 2.1 µm at 0.30 µm and their poly
       6 µm at 0.38 µm. This breaks the rule that no stub runs beside its
       own complement.
     - medium
     - None in this floorplan: the pair must share n0, and a middle device
       in an island of its own needs 0.5 µm more height than the half
       holds. The extracted S to S_N coupling is listed in
       ``doc/capacitance.rst`` (1.62 fF before, a fifth of it now).
     - pex coupling in ``doc/capacitance.rst``, and the speed bench
     - Exists; the miss stays named here
   * - F4
     - Outputs run beside top-level stubs
     - Each output band runs 4.2 µm between two top-level stubs at
       0.30 µm. Which inputs those are depends on the program, and a hold
       pair beside the band would put Y_N beside Y.
     - medium
     - Branch 0's rows are turned over, so that the bands run beside top1
       and top3 only and top0, the hold pair of tessera_latch_1, lies away
       from them. In tessera_mux2_1 the band of Y runs beside A1_N, which
       moves against Y.
     - pex coupling in ``doc/capacitance.rst``, and the speed bench
     - Exists
   * - F5
     - The middle nodes carry more junction capacitance
     - m00 to m11 now sit on three outer strips each, which no second device
       shares: about 6.1 µm² of junction against 4.3 µm² before, on the
       middle-level arc that is the slowest.
     - medium
     - None in this floorplan, because sharing the strip puts the two gates
       of a top pair side by side. On the extracted netlist, sharing it
       would take 7 ps off the S arc of tessera_mux2_1 and removing every
       wire of the middle nodes 17 ps, 24 ps together (270 ps to 246 ps at
       tt and a fanout of one), which still misses 1.5 times the kit
       (review:C6_compact_speed).
     - Speed bench; the what-if was a scratch run on the extracted
       netlist, not committed
     - Bench exists
   * - F6
     - Positions that silently depend on each other
     - The first top-level column was a fixed site, so narrower top devices
       would have left columns out of reach; the active edge, the column
       ties and the contact span were typed numbers.
     - medium
     - The first top-level column, the lower-level Activ edge and the loads'
       place are derived from the rule table and the template, the split
       columns take their ties from the column table, and a unit test
       checks every gate against every column of its level on the bare
       body.
     - ``test_every_gate_reaches_every_column_of_its_level`` and
       ``test_site_off_its_stub_is_refused``
     - Exists
   * - F7
     - The area meets the limit, not the goal
     - 39 sites, a bounding box of 150.88 µm² against 177.76 µm² and the
       goal of 139.36 µm² (36 sites). The two 6 µm device columns, their
       facing gate ends and the loads set the width.
     - medium
     - None; the goal row stays missed.
     - body_area and body_area_goal in sign-off
     - Exists
   * - F8
     - The bottom pair's drains ran side by side in Metal2
     - The n0 and n1 verticals ran 2 µm at 0.21 µm.
     - low
     - The quiet tail node t now runs between them.
     - pex coupling
     - Exists
   * - F9
     - The end-fed strips are not in the sign-off extraction
     - The extraction carries no resistance. The strips add 3 Ω to 24 Ω
       each, about 70 Ω on the worst path from tail to load.
     - low
     - ``study/strip`` simulates an end-fed top device: at most 0.30 mV of
       swing and 1.55 % of delay (ss 125 °C, high resistance), most of the
       delay from the poly fed at one end.
     - ``study/strip``
     - Exists for the top device; the middle and bottom strips are not
       simulated
   * - F10
     - VBN couples unequally to a bottom input pair
     - The BOT half column ran 0.21 µm from the VBN Metal2 pad, so C
       coupled 0.31 fF to VBN and C_N 0.12 fF in tessera_maj3_1.
     - low
     - HI is now the first lower-level column, between VBN and the inputs.
     - pex coupling, the bias ripple bench, and the pending row
       review:R11_ripple_drive
     - Exists (bias_ripple), with the cells driven from ideal 0.33 V
       ramps of 100 ps; driven by tessera_buf_1 the ripple fails the
       5 mV row (pending list, review:R11_ripple_drive)
   * - F11
     - The outputs are loaded unequally
     - Y_N climbs to Metal2 over the Y load to reach its own, so Y_N
       carries about 0.4 fF more wiring than Y.
     - low
     - None; the edge-symmetry bench measures the effect.
     - Edge bench (edge_symmetry)
     - Exists. The gaps of Y and Y_N differ in size by up to 10 ps (for
       example −53.1 ps and +62.7 ps at tt), while the gap itself is up to
       63 ps (R2)
   * - F12
     - Documents described the old floorplan
     - The README still described two programming channels and ties to
       VDD.
     - low
     - The README describes the compact floorplan and its ties.
     - Reading
     - Done
   * - B1
     - The drawn replica did not match the body
     - The layout drew the one-segment tail resistor as two segments with
       four heads (about 1195 Ω against 1050 Ω), so every cell drew 14 % to
       21 % more current than the replica and the swing rose by 50 mV to
       70 mV over the schematic's.
     - high
     - Each resistor keeps the segments of its schematic, and a lone segment
       takes its far pin aside. NMOS fingers wider than 2 µm lie flat with
       their gates along x, as in the body, so the replica's 6 µm devices and
       its two 4 µm tail fingers have the body's geometry. The extracted cell
       then regulates 0.291 V and 39.2 µA at tt and 25 °C, as the schematic
       does.
     - bias bench (tail_current, regulated_swing) on the extracted cell;
       ``test_series_resistors_become_one_chain``
     - Exists
   * - B2
     - The bias cell cannot be placed under the planned row cut
     - The cell is 554.4 µm (1155 sites) wide since the swing reference
       was sized for matching (864 sites before). The platform's TopMetal1
       stripes come every 75.6 µm, and the row cut under each stripe leaves
       about 72 µm, so no row segment holds the cell, and without the cut the
       grid's via stacks would land on its VBN and signal metal.
     - high
     - None yet: the generator gives every device an x range of its own in
       the lower half. Using both halves and shorter start-up devices, or a
       macro keep-out in the flow, must bring it under 150 sites before the
       routed block.
     - A placement of the bias cell in the routed block
     - Not built yet: on the pending list (review:B2_bias_width)
   * - B3
     - Mismatch of the swing reference exceeds the 10 mV budget
     - On the schematic the regulated swing has a sigma of 16 mV to 21 mV
       over 30 samples, about 5 mV to 7 mV of VBN error for each sigma, and
       the least sample regulates 0.252 V.
     - high
     - The swing reference was redesigned for matching. The CTAT current
       flows from its follower through the swing resistor with no mirror,
       the PTAT term passes one NMOS mirror in strong inversion, the
       reference resistors are rppd (about a third of rhigh's mismatch for
       the same body), the PTAT pair is 1 to 8 at 10/1 µm and the
       amplifier's input pair 10/2.5 µm in weak inversion. The replica's
       sigma at tt and 25 °C fell from 12.6 mV to 3.8 mV (30 seeded
       samples, ``python3 -m study.bias.mismatch``), and the nominal swing
       there rose from 0.291 V to 0.304 V. The steering bench samples the
       bias cell with the cells in swing_mismatch.
     - swing_mismatch in sign-off with the bias cell in the deck
     - Exists
   * - B4
     - Mirror pairs are drawn at different finger widths
     - MXP was drawn as five 1.6 µm fingers against MPP2's two 1 µm fingers,
       which shifted the reference by about 8 mV in the layout.
     - medium
     - Every finger of the schematic is split alike wherever it is drawn,
       so devices of one finger size have one geometry.
     - bias bench on the extracted cell
     - Exists (regulated_swing)
   * - B5
     - The swing need is met by a few millivolts at three temperatures only
     - The body's need was resolved at −40 °C, 25 °C and 125 °C, and the
       PTAT term takes over only near 110 °C. The design regulates about
       0.29 V at tt and 25 °C, not the 0.33 V of C4.
     - medium
     - The steering bench runs on the bias cell at every corner and
       temperature of sign-off. At 50 °C, 75 °C and 100 °C it was run once
       at tt and tt_rlow with the tail gates 10 mV low, 0 and 10 mV high.
       The least worst-vector swing was 0.2537 V at tt and 75 °C, near
       where the PTAT term takes over, against 0.25 V.
     - Steering bench with the bias cell; ``signoff sim
       signoff/tessera.toml steering --corner tt_rlow,tt --at
       temp=50,75,100 --samples 0``
     - Exists at −40 °C, 25 °C and 125 °C in sign-off; the temperatures
       in between were run once and are not in CI
   * - B6
     - Placement ignores matching and current paths
     - The replica's devices, the mirror pairs and the VDD taps of the
       replica load and of the swing resistor lie far apart, joined by long
       Metal3 and Metal1, and the extraction carries no wire resistance.
     - medium
     - None yet; the placement follows the nets, not matching. A
       resistive extraction (parasitics = "rc" on tessera_bias_1 in a
       scratch configuration, ``signoff sim CONFIG bias``) of the cell
       before the swing reference was revised raised the swing by 3 mV to
       6 mV (0.3354 V to 0.3416 V at ss_rlow and −40 °C) and the tail
       current by up to 0.9 µA (51.04 µA there), and moved the phase
       margin by under 1° and the start-up by under 10 ns. The revised
       cell was not extracted with resistance, because the bias bench
       took over 50 minutes with it on three cores.
     - A resistive extraction of the bias cell
     - Run once on the former cell; not in CI
   * - B7
     - The generator can run out of tracks and serves three ports only
     - 10 of 13 Metal3 tracks are in use at one point, ports other than
       VBN, VDD and VSS get no pin shape, and only a nine-device case is
       under test.
     - medium
     - The generator stops with a message when it runs out of tracks or
       meets a device it cannot draw; other ports come with the converters.
     - ``tests/test_analog.py``, and the bias cell in sign-off
     - Exists
   * - B8
     - Small gaps in the bias bench
     - The final start-up VBN is not compared with the operating point, a
       slow start-up raises an error instead of a figure, only a 1 µs ramp
       is run, and the DC loop gain is 32 dB. The two-copy loop method gave
       67.6° against 67.3° for a true break at one cell.
     - low
     - None yet.
     - bias bench
     - Exists
   * - B9
     - The start-up uses an aid
     - The architecture expected the cell to start with no start-up aid;
       the reference needs one. DC sweeps of VDD both ways at tt 25 °C and
       ss −40 °C show no hysteresis, and 10 ns and 100 µs ramps settle.
     - low
     - Recorded here; start_up runs in sign-off at every corner.
     - bias bench (start_up)
     - Exists
   * - B10
     - Records that did not match the work
     - The bias study said the layout did not exist, S3, S4, S6, C4 and C10
       and the pending list said the bias bench was not built, and the
       steering deck's comment on the bias supply was loose.
     - low
     - Corrected in the pending list, the review rows and the deck; the
       study's layout remarks are the study's own.
     - Reading
     - Done
   * - B11
     - The bias study's mismatch runs could not be repeated
     - The study set its seed with ``set rndseed`` in ``.spiceinit``, which
       ngspice 45 ignores. Three runs of one seed gave 0.2983 V, 0.2953 V
       and 0.3040 V, so the study's sigma of 2.8 mV was one draw among
       others. The body study seeded its runs the same way.
     - high
     - Both studies put ``.option seed`` under the title line of every
       mismatch deck. The revised reference gives 3.8 mV at tt and 25 °C
       with seeds 1 to 30. The body study's tables made with ``--seeds``
       before this fix cannot be repeated and were not run again.
     - ``python3 -m study.bias.mismatch --check-seeds``;
       ``tests/test_study_bias.py``
     - Exists
   * - B12
     - The study's mismatch figure leaves out the replica-to-cell error
     - The study measures the replica's own swing. With mismatch only in
       the bias cell, the swing of a unit cell had a sigma of 6.0 mV to
       6.8 mV against 3.7 mV to 5.5 mV on the replica, and with every
       device mismatched 7.7 mV to 9.7 mV.
     - high
     - The sign-off row swing_mismatch samples every device of the bias
       cell and of the cells, and judges the worst vector's swing, which is
       the figure that counts; the study's figure stays the replica's.
     - swing_mismatch in sign-off
     - Exists
   * - B13
     - The amplifier's input pair left saturation when hot
     - Its drain-source voltage is the pair's gate-source voltage plus the
       swing less the PMOS diode's, 0.097 V to 0.105 V at 125 °C against a
       saturation voltage of 0.155 V to 0.167 V, and the loop gain with one
       cell fell to 30.5 dB at tt_rlow and 125 °C.
     - medium
     - The PMOS diodes and outputs are three 3/1 µm devices each, which
       lowers their source-gate voltage. The pair now keeps 46 mV to
       115 mV above saturation at every sign-off corner and temperature,
       and the loop gain at 125 °C is about 43 dB.
     - ``python3 -m study.bias.headroom``; not in CI
     - Exists as a study
   * - B14
     - The bench reads the phase margin high, and the margin rests on XRZ
     - A true break of the loop at the replica gate gave 52.3° at tt_rlow
       and −40 °C with one cell where the bench read 59.5°. Shorted, XRZ
       leaves 31° with one cell. XRZ is rhigh, whose corner spread is ±25 %.
     - medium
     - None yet. The bench's least figure on the extracted cell is 51.4°
       at tt_rlow and −40 °C with one cell, above the 45° limit; the row
       is judged at each corner's own temperature, where it is 54.1° at
       least. A double-injection check of the bench and XRZ in rppd are
       open.
     - bias bench (bias_phase_margin); ``python3 -m study.bias.loop_check``
     - Exists; the double-injection check is on the pending list
       (review:B14_loop_check)
   * - B15
     - The start-up boost stayed on when hot
     - MSB3 carried 0.78 µA at tt and 0.97 µA at tt_rlow at 125 °C, about
       20 % of the amplifier's tail current.
     - medium
     - MSB1 is 6 µm long, so MSB3 carries 1.9 % of the tail current at
       most at 125 °C. Its spread under mismatch and the sf, fs and ff
       corners were not run.
     - ``python3 -m study.bias.headroom``; start_up in sign-off
     - Exists as a study
   * - B16
     - The larger-of is a soft blend and the PTAT copy moves with process
     - The excess starts near 60 °C to 70 °C at tt and near 100 °C at ss,
       MOD and MXD run at a ratio of 0.60 to 0.77 against the intended
       0.5, and the swing at 125 °C is 0.328 V at tt and 0.323 V at ss.
     - medium
     - None; the need of the body is met at every corner and temperature
       of sign-off with margin (regulated_swing and worst_vector_swing).
     - steering and bias benches
     - Exists
   * - B17
     - The supply moves the swing where the PTAT term rules
     - At tt_rlow and 125 °C the drop is 0.3253 V at 1.08 V and 0.3367 V
       at 1.32 V, against the need of 0.325 V.
     - low
     - None; tt is judged at 1.2 V, as the specification sets it.
     - Not run in sign-off
     - Not built
   * - B18
     - The excess path wastes current
     - In the flat regime MXP's 13 µA to 28 µA go to VSS through MXC and
       MXA, comparable with the 40 µA tail.
     - low
     - None yet; MXP, MXA and MXC can be scaled down together.
     - Not built
     - Not built
   * - B19
     - Headroom and start-up of the revised reference
     - No hazard was found: every device under the swing resistor keeps at
       least 0.13 V, the start-up injector is off, 10 ns and 100 µs ramps
       and forced starts recover, and DC sweeps of VDD up and down differ
       by at most 0.52 mV.
     - low
     - None needed.
     - bias bench (start_up)
     - Exists
   * - B20
     - Study statements that no table showed
     - The study's mismatch table and least sample, its explanation of the
       loop-check gap, the boost's leak and the claim that the PTAT copy is
       the same at tt and ss had no table behind them.
     - low
     - The study was run again with seeded draws, the headroom table was
       added, and tables not run again say so.
     - Reading
     - Done
