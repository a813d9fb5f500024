Design review
=============

The table below keeps the findings of the plan's design review (R1 to R11)
and of its second review (S1 to S3), each with its failing case, its severity,
the fix taken and the test or run that covers it. A row whose part is not
built yet names the item of ``signoff/pending`` that stays open until it is.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - Bank switches pulled up to VDD on both nodes have VGS = 0 with the bit
       set, so every code acts as code 0 and band_low fails at the fast
       corners.
     - critical
     - Switch nodes biased through rhigh from the complement of the bit, made
       by an inverter for each bit inside the block.
     - ``tests/test_bank.py`` (VGS with the bit set at least 0.9 VDD at every
       corner; it is VDD) and the report's sub-band table (four separate
       sub-bands at every corner). The band bench at fast_cold and slow_hot
       is not built yet (``leantank:spec:band_low*``).
   * - R2
     - The model gave inductor3 three ports in another order than the kit's
       deck and symbol, which would exchange OSCM and VDD in LVS.
     - critical
     - Four ports in the symbol's order (LA, LC, LB, B) and terminals drawn
       in the deck's numbering order.
     - ``tests/test_spiral_deck.py`` runs the kit's deck on the spiral alone
       and prints the map (LA on OSCP, LC on VDD, LB on OSCM, B on VSS).
       ``tests/test_spiral_lvs.py`` prints the same map from the project's
       own deck copy, and signoff's lvs of leantank_spiral passes in CI.
   * - R3
     - The amplitude used the complementary pair's (4/pi) I Rp and a low
       series R, so the planned tail gave 0.54 Vpp at slow_cold.
     - major
     - The tool uses (2/pi) x Itail x Rp and Yue and Wong's effective
       thickness, and sizes the tail for the swing at the weakest corner.
     - ``tests/test_tank_sim.py`` (NMOS-only pair with ideal tail and tank
       against the closed form), ``tests/test_inductor.py`` (hand values of
       R), ``tests/test_sizing.py`` (weakest-corner swing) and
       ``tests/test_core_swing.py`` (the sized core in the spiral's series
       model at slow_hot gives 0.706 Vpp against 0.711 predicted). The tune
       bench at slow_cold is not built yet (``leantank:spec:swing*``).
   * - R4
     - Varactor bias levels taken from a 1.4 V peak sketch leave array B
       uninverted at the real swing, and a divider drifts against |Vtp|.
     - major
     - Levels chosen from the large-signal C-V at the design's amplitudes,
       characterised in the unit's own circuit at every corner, and a bias
       generator whose levels follow a diode-connected replica on a stiff
       divider tap.
     - ``tests/test_tuning.py`` (level choice on a made-up C-V),
       ``tests/test_generator.py`` (levels and their follow), and
       ``doc/study/tune_check.out`` (the sized arrays in an ideal tank:
       frequency within 0.7% and KVCO deviation 19.0% predicted against
       16.4% simulated at typical). The replica follows 0.72 to 0.78 of a
       |Vtp| move at the lower levels but only 0.44 at 1.15 V, where the
       50 mV of headroom leaves its feed resistor near its own 1/gm. The tune
       bench at fast_hot and slow_cold is not built yet
       (``leantank:spec:kvco_linearity*``).
   * - R5
     - Dead, flat or missing cases had no failing figure, so a dead
       oscillator could pass start-up and a cut could void the run.
     - major
     - Every such case gives a defined failing figure (settle_ns 201,
       kvco_dev_pct 999, swing 0, cover ends at 2.45).
     - Not built yet (``leantank:spec:band_low*``, ``leantank:spec:startup*``
       and the other rows whose benches are pending).
   * - R6
     - The CI budget did not close at about 85 CPU minutes before layout
       checks.
     - critical
     - Band bench apart from tune, faults caught without rerunning the tune
       bench, bounded transients, and a measured budget.
     - A clean-clone ``.ci/run`` held to two cores (``taskset``) took 129 s
       with the core alone and 247 s with the spiral added. The measured
       budget on the whole block is not built yet (``unbuilt:cell:leantank_vco``).
   * - R7
     - Leeson's figure misses the upconverted noise of the varactor bias
       network, about 10 dB optimistic.
     - major
     - FM term for each node that modulates a capacitance, and MIM
       decoupling of every varactor level.
     - Each level and VBS is decoupled to VSS by MIM for a 10 MHz corner
       with its Thevenin resistance (``tests/test_generator.py``). The FM
       term is not built yet (``leantank:spec:phase_noise*``).
   * - R8
     - A fixed 11 mohm/sq sheet with no temperature term flattered R and Q at
       slow_hot.
     - major
     - Series R with the kit's 3800 ppm/K, the skin depth at temperature and
       each corner's TopMetal sheet resistance.
     - ``tests/test_inductor.py`` (4.73, 5.94 and 7.29 ohm) and
       ``tests/test_inductor3_model.py`` (.ac of the model alone at 27 and
       125 C against the hand R, Q falling 20.3% at the typical sheet). The
       startup bench at slow_hot is not built yet (``leantank:spec:startup*``).
   * - R9
     - MIM units 1.0 um apart merge their Metal5 plates and break TM1.b, so
       different nets short.
     - critical
     - Units on different nets at least 1.72 um apart, units on the same
       nets sharing plates.
     - Coupling and bank units of leantank_tune share their plates within
       one side and sit at least 1.72 um from other nets; signoff's drc and
       lvs of leantank_tune pass. ``tests/test_layout_bank.py`` runs drc and
       lvs on a 2 x 2 tile of bank units with alternating nets, and the
       mim_spacing_cut fault (one unit 0.50 um from its neighbour) is caught
       by drc in every ``signoff run``.
   * - R10
     - An own extraction that differs from the schematic is refused, so no
       row of leantank_vco can catch a layout open.
     - major
     - The VCTRL cut is caught on the Magic-extracted tuning cell by
       predicted_cvar_span, with rshunt keeping the run solvable.
     - ``signoff run``: vctrl_open_lvs is caught by lvs of leantank_tune and
       vctrl_open_spec by predicted_cvar_span, the varactor bench setting
       rshunt so that the floating gate net still gives a figure.
   * - R11
     - The kit's deck misreads 3- and 4-turn inductor3 spirals, so a 3-turn
       default could never pass LVS.
     - critical
     - Default spiral of 2 turns, and the tool refuses turn counts the deck
       misreads.
     - ``specs/ism_2g4.toml`` holds 2 turns. ``tests/test_spiral_deck.py``
       runs the kit's deck on the generator's spirals of 1 to 6 turns, and
       every one is read exactly (w, s, d and nr_r as drawn), so the tool
       offers 1 to 6 turns and refuses more.
   * - S1
     - The own extraction holds wiring capacitance only, so the tank routes'
       series resistance outside the spiral (about 1 ohm at slow_hot) is
       never simulated and the swing reads high. The case holds: with the
       sized core in the spiral's slow_hot series model, 0.5 ohm of route on
       each side took the swing from 0.705 to 0.463 Vpp.
     - major
     - The own extraction must carry the routes' measured series R and L
       on the inductor3 instance at each corner, and keep the substrate
       resistance in series with explicit winding capacitors. The leads
       must be drawn short and wide enough that the swing row keeps its
       margin, or the spiral and tail be sized again with the routes in Rp.
     - ``doc/study/route_loss.sp`` (run once by hand at slow_hot, numbers
       above). The block's extraction and floorplan are not built yet, so the
       case stays in the reason of
       ``unbuilt:cell:leantank_vco`` in ``signoff/pending``.
   * - S2
     - An off bank switch has both nodes biased at VDD, so with the tank
       swing they reach about 1.8 V at fast_cold against a grounded gate on
       a 1.2 V device. The case holds: one bank bit of 10 x 10 um cap_cmim
       with a 20 um switch, driven at 0.6 V peak a side, swings its switch
       nodes from 0.70 to 1.82 V. Biased at 0.7 V they stay within 0.15 to
       1.26 V.
     - major
     - Bias the off switch nodes near 0.7 V and add the bank switches to the
       tool's peak-voltage check at every corner.
     - ``doc/study/off_switch.sp`` (run once by hand, numbers above). The
       drivers bias clear nodes at VBS, and the bank's characterisation puts
       the clear node between 0.008 and 1.389 V at fast_cold at 0.716 V a
       node, held under 1.5 V by sizing.check with ``tests/test_sizing.py``
       (just past 1.5 V, and the bank's peak at another corner than the
       pair's).
   * - S3
     - Two varactor levels set at one amplitude cannot hold KVCO within 30%
       over a 3:1 spread of amplitude across the corners. The case holds: on
       the plan's two-bias sketch, the levels 1.0 and 0.5 V that give -12%
       and +13% at 0.6 to 0.7 V peak give -69% and +64% at 0.24 to 0.34 V
       peak (tail 0.6 mA) and -27% and +13% at 1.1 to 1.3 V peak (tail
       2.2 mA).
     - major
     - Choose the number of arrays and their levels from the large-signal
       C-V at the least and greatest corner amplitudes, with the third array
       included unless two pass at both.
     - The sketch's sweep script, run once by hand with those tails, and
       ``tests/test_tuning.py`` (two arrays at large amplitudes, three or more
       at a small one, with the amplitudes and corners given in both orders).
       The tool holds 28% at typical at the least and greatest amplitude over
       the corners and prints every corner's own figure; slow_cold misses
       (see T3), so the case stays in ``leantank:spec:kvco_linearity*``.

Review of the core and the spiral
---------------------------------

The landed core and spiral were tried as a new user would, their figures were
held against an independent calculation and simulation, and the code was read
against the team's style. The findings are listed below by their number in
that review, each with the case that showed it and the test that holds the
repair.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - V1
     - ``leantank report`` read the record by the specification's name alone,
       so a refused or changed specification got the old design's tables.
     - major
     - The record carries a digest of the specification's values, and
       ``report`` and ``lvs`` refuse a record that does not match, naming the
       command that rebuilds it.
     - ``tests/test_cli.py`` (record without digest, changed budget, a
       specification that ``check`` refuses, a comment-only change taken).
   * - V2
     - ``make SPEC=other.toml`` wrote the spiral and its extraction under
       ``build/leantank/`` beside the default design.
     - major
     - ``leantank build`` makes the core, the spiral, the deck copy and the
       spiral's extraction under ``build/<name>/``, and the Makefile takes
       the folder from ``leantank folder``.
     - ``tests/test_cli.py`` (one build of another name, ``make -n
       check-guard-ring``).
   * - V3
     - A binary or non-UTF-8 specification gave a traceback.
     - minor
     - Refused in one line naming the file, exit 2, nothing written. A sizing
       refusal leaves no build folder and no run folder.
     - ``tests/test_cli.py`` (binary, Latin-1, a 0.5 mA budget).
   * - V4
     - The tail loop alternated between two finger counts while the swing
       sat in its window, and refused a feasible specification.
     - major
     - The finger count only grows from pass to pass.
     - ``tests/test_sizing.py`` on ``tests/cases/sizing/ism_5g8.toml``
       (5.725 to 5.875 GHz, 180 um spiral), refused before the repair.
   * - V5
     - Two builds at once shared the characterisation run folders and read
       each other's results.
     - major
     - Each build runs in a run folder of its own under ``build/runs/``. The
       unit cache is written to a temporary file and renamed.
     - ``tests/test_cli.py`` (three sizings started together on one cache),
       which failed about every other run before the repair.
   * - V6
     - A pair of few fingers stopped in the tiler, and pairs of fingers over
       8.6 um broke M3.f at the tail band.
     - major
     - A narrow row is centred in a frame as wide as the port straps need,
       and the tail band keeps the wide-metal space.
     - ``tests/test_layout_pair_range.py`` (12 pairs at the corners of the
       sizing range, guard-ring check and M3.f). signoff's drc and lvs of
       ``leantank_core`` passed once for each, outside CI.
   * - V7
     - The gate-drain peak was the amplitude capped at VDD, so the 1.5 V
       check could never fail.
     - major
     - Both peaks from the uncapped amplitude: Vgd = A and Vds = the greater
       of VDD + A/2 - Vtail and A, because the conducting device drags the
       tail down with the low drain at a large swing.
     - ``tests/test_tank.py`` and ``tests/test_sizing.py`` (just past 1.5 V,
       both peaks by hand). ``doc/study/design_check_2turn.out`` at fast_cold:
       Vds 1.379 V in the transient against 1.402 V predicted.
   * - V8
     - The start-up margin left out the pair's gds (0.61 instead of 0.47 at
       slow_hot on the landed sizing).
     - major
     - (gm/2) / (1/Rp + gds/2) - 1, and the finger count sized on it.
     - ``tests/test_tank.py``; ``doc/study/design_check_2turn.out``: envelope growth
       within 2.3% of the prediction with the spiral alone at fast_cold,
       slow_hot and typical.
   * - V9
     - The bias bench printed ``core_ma`` without the 0.30 mA allowance that
       the sizing adds under that name.
     - minor
     - The bench prints ``core_dc_ma``, and the record holds ``core_dc_ma``
       beside ``core_ma`` with the allowance.
     - ``tests/test_bias_bench.py`` (bench against the record within 3%).
   * - V10
     - The current-sheet L of the 2-turn spiral is 8% above an independent
       filament value.
     - major
     - Greenhouse's summation over the drawn path, printed beside the
       model's L. It also found that the model counted an odd turn count's
       leads as an even one's (56 um instead of 544 um at 300/12/2), now
       mended in both the Python model and ``models/inductor3.lib``.
     - ``tests/test_greenhouse.py`` (1.897 nH against 1.87 nH), and
       ``tests/test_inductor.py`` (lead length against the drawing).
   * - V11
     - Bare rule numbers in ``leantank/layout/cells.py``.
     - minor
     - Named constants with the kit's rule names.
     - Read, not tested.
   * - V12
     - The kit's paths were defined in four modules, and two net-name
       helpers and two process-group kills were written twice.
     - minor
     - ``leantank/kit.py`` holds the paths and the shared helpers.
     - ``tests/test_kit.py``.
   * - V13
     - This table cited plan steps, and the README listed ports in prose.
     - minor
     - Rows name the pending item that stands for the unbuilt part, and the
       README gives a port table for each cell.
     - Read, not tested.

Tank sized on its whole loss
----------------------------

The plan's third and fourth review rounds (R12 to R19) moved the default to a
3-turn spiral and the sizing to the whole tank's loss. The figures below come
from ``make`` on the default specification, whose design check is kept in
``doc/study/design_check.out``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R12
     - The core sized on the spiral's loss alone gave 0.483 Vpp at slow_hot
       with a Q-40 tuning stand-in.
     - critical
     - Default spiral 300 um, 3 turns, 12 um wide, 2 um space (4.255 nH),
       which the kit's deck reads exactly, and the tail sized on the whole
       tank's Rp: spiral with its routes (0.20 ohm a side, an estimate), its
       substrate branch, and the tuning capacitance: the varactor arrays
       and the bank, each with its characterised loss.
       The least predicted swing is 0.715 Vpp (slow_hot, code 1, VCTRL
       0.2 V) at 2.61 mA from VDD at typical with the bias generator.
     - ``tests/test_spiral_deck.py`` (the default read as w 12, s 2, d 220,
       nr_r 3), ``tests/test_budget.py`` (Rp's parts by hand),
       ``tests/test_core_swing.py`` (0.770 Vpp predicted against 0.777 Vpp
       in a transient at slow_hot, code 3), and the design check.
   * - R13
     - The current-sheet L is about 7% above Greenhouse's summation.
     - major
     - Both values printed, and the designed tuning range's coverage printed
       at both. With the bank sized, at Greenhouse's 3.949 nH the fast
       corners miss band_low by 1 and 17 MHz; that margin is printed, not
       sized for.
     - ``tests/test_greenhouse.py``, ``tests/test_budget.py`` (coverage
       margins and their sense).
   * - R14
     - Sizing at the band centre leaves the lowest setting short of swing
       and start-up.
     - major
     - Swing and start-up margin taken at the lowest frequency of each tail
       state (code 1 at VCTRL 0.2 V with B1 low, code 3 with B1 high), from
       the tank-capacitance budget.
     - ``tests/test_sizing.py`` (least over the low ends, Rp rising with
       frequency); the design check at slow_hot, code 3: 0.773 Vpp
       predicted, 0.754 Vpp simulated.
   * - R15
     - The peaks at the highest setting of fast_cold pass 1.5 V with one
       tail sized for R14.
     - major
     - Uncapped peaks at the highest frequency of each tail state, and a
       tail segment switched by B1 (6 units beside 32).
     - Design check at fast_cold: 1.403 V predicted and 1.303 V simulated at
       code 2, VCTRL 1.0 V with B1 high; 1.295 V and 1.235 V at code 0.
   * - R16
     - A model without its skin term, or with the one-sided skin R alone,
       would hide stress.
     - major
     - Peaks printed twice, with the model's R and with a two-sided skin R.
       The lower bound reaches 1.784 V at fast_cold, over the 1.5 V target,
       and is printed, not held.
     - ``tests/test_budget.py`` (effective thickness on one and both faces
       by hand); the report's settings table.
   * - R17
     - A span put in series with the coupling capacitor reads up to 24%
       high.
     - major
     - The tool's span puts each end of each array in series with its
       coupling and subtracts the two.
     - ``tests/test_tuning.py`` (span by hand on a made-up table, and the
       span-in-series recipe shown to differ by more than 5%),
       ``tests/test_span_ratio.py``, and predicted_cvar_span in every
       ``signoff run``.
   * - R18
     - One tail cannot hold both the lowest setting's swing and the highest
       setting's peaks.
     - major
     - Segment of mirror units switched on by B1, sized from the
       predictions at both ends, drawn in the common-centroid mirror with
       its switch; B1 is a port of leantank_core.
     - ``tests/test_layout_plan.py`` and ``tests/test_layout_build.py``
       (segments of 0 to 8 units), signoff's lvs of leantank_core,
       ``tests/test_bias_bench.py`` (tail with B1 low and high against the
       record within 2%).
   * - R19
     - The varactor channel node forward-biases its n-well at fast_cold.
     - major
     - The channel's greatest voltage over its n-well is held under 0.3 V
       at every corner's uncapped peak amplitude, and the gate-to-channel
       peak under 1.5 V, by the choice of levels and couplings (the top
       array couples through 4 um units).
     - The report's tuning table (0.281 V at fast_cold, 0.702 V a node) and
       ``doc/study/tune_check.out`` (+0.266 V over VDD on the top array in
       the ideal-tank transient at fast_cold, 0.700 V a node).

Varactor arrays and bias generator
----------------------------------

The tuning cell's arrays and bias generator were built from the characterised
unit, and the findings below came from their own checks. The figures come from
``make`` on the default specification and from ``doc/study/tune_check.out``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - T1
     - The varactor unit characterised as a lone finger overstates the
       junction capacitance of an array side, which is drawn as one device
       of many fingers sharing their diffusions; at VCTRL 1.0 V the channel
       capacitance came out about 25% high.
     - major
     - The unit is taken from an eight-finger device with eight coupling
       units.
     - ``doc/study/tune_check.out``: the .ac of the sized schematic arrays
       gives the record's span within 0.8%.
   * - T2
     - The kit's rhigh spreads its capacitance along its body, so at
       2.45 GHz the channel end sees about 4 uS however long the resistor
       is, and a longer resistor no longer raises the arrays' Q. A 1/R model
       put Q at 215 where .ac gave 135.
     - major
     - The rhigh's own admittance at 2.45 GHz is characterised at six lengths
       and used in Q and in the span, and the Q target is 100 for each array
       at VCTRL 1.0 V, which the resistors reach at 31 to 131 um.
     - ``doc/study/tune_check.out`` (Q predicted against .ac of the sized
       arrays).
   * - T3
     - At slow_cold the varactor's threshold is about 65 mV above typical
       while VDD is 1.14 V, so the top level cannot rise with it and no
       array's C-V reaches VCTRL 0.7 to 0.9 V. The tool predicts a KVCO
       deviation near 50% there (51.0% and 48.3% at its own amplitudes,
       45.9% in the ideal-tank transient).
     - major
     - None in this cell: the top level already sits within about 15 mV of
       VDD at slow_cold. The levels are held to 28% at the least and greatest
       amplitude over the corners at typical, and every corner's own figure
       is printed beside the 30% row.
     - ``leantank:spec:kvco_linearity*`` in ``signoff/pending``, with the
       predicted figure; the report's tuning table.
   * - T4
     - A generator whose replica stands on the lower resistor of its own
       feed follows only 0.26 to 0.56 of a threshold move, because the tap
       falls as the level rises.
     - major
     - Each tap is set by its own rppd divider and the replica has a feed
       resistor of its own. The lower levels follow 0.72 to 0.78; the
       1.15 V level follows 0.44, because 50 mV of headroom leaves its feed
       near the replica's own 1/gm. A current-source feed would do better
       and is not built.
     - ``tests/test_generator.py`` (the follow of every level is an
       expected miss at 0.8, kept as a strict xfail).
   * - T5
     - The channel nets ran through the cell's full-width routing channel to
       their bias resistors, and Magic found 16 to 70 fF of wiring on each,
       which took the span to 0.61 of the prediction.
     - critical
     - The bias resistors sit beside their arrays, so the channel nets stay
       local. Magic then finds 8.2 to 11.1 fF on each channel node, of which
       2.3 to 3.3 fF lies across its own coupling, and the span is 0.867 to
       0.889 of the prediction over the corners (bank bits clear).
     - predicted_cvar_span in ``signoff run``, and
       ``tests/test_layout_tune.py`` (no channel-net shape in the routing
       channel or outside its own n-well).

Bank and drivers
----------------

The 2-bit bank was sized from its own characterised unit and drawn into the
tuning cell, and the findings below came from that work. The figures come from
``make`` on the default specification.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - B1
     - The bank's own loss (Q of 41 to 81 for a set bit) is far below what
       the Q-40 stand-in for the whole tuning capacitance took, so Rp rose
       and the B1-high peak at fast_cold reached 1.54 V with tail steps of
       6% of the tail, which the segment must meet to within about 4%.
     - major
     - Mirror units carry 30 uA (3.75 uA per um, 4 reference units), so the
       tail and its segment step in about 3.5%, and the segment count
       follows the base tail down as well as up within a sizing.
     - The report's target lines (1.430 V at fast_cold, B1 high, code 2,
       VCTRL 1.0 V) and ``tests/test_sizing.py`` (the default meets its
       targets).
   * - B2
     - A bank unit whose step is wider than the arrays' sweep leaves gaps
       between codes; the default 10 um unit does so at 5.8 GHz.
     - major
     - The sizing refuses such a specification, naming sub_band_overlap.
     - ``tests/test_sizing.py`` (``tests/cases/sizing/ism_5g8_wide_bank.toml``).
   * - B3
     - The core's five-row mirror of 4 reference, 58 tail and 10 segment
       units shorted NBIAS to VSS in signoff's lvs.
     - critical
     - A dummy at the centre of the reference units had its gate tied to
       its source on Metal1 under the row's NBIAS gate bus; dummy gates are
       now tied below the row.
     - ``tests/test_layout_mirror_range.py`` (six mirror sizes traced for
       separate NBIAS, TAIL, segment and VSS nets) and signoff's lvs of
       leantank_core.
   * - B4
     - The tuning cell's tank buses were 3 um Metal5 lines about 315 um
       long, 4.8 to 7.7 ohm from the ports to the bank, which would have put
       the bank's Q near 8.
     - critical
     - Each tank bus is an 8 um band of Metal5, TopMetal1 and TopMetal2
       with the ports at its middle; the worst path from a port to a group's
       riser is 0.18 ohm by a finite-difference solve over the drawn metal.
       The tuning cell's tank wiring rose to about 130 fF a node, which the
       sizing counts as an estimate.
     - ``tests/test_layout_tune.py`` (a TopMetal2 path at least 8 um wide
       from each label over the whole bus).

Whole-block transients
----------------------

The extracted core and tuning cell were joined to the spiral in a transient
testbench, as leantank architecture, Section 6, describes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R20
     - Extraction adds 370 to 440 fF a tank node against about 180 fF
       estimated, so the band stops at 2.426 GHz at typical.
     - critical
     - None yet; the sizing uses the estimates.
     - That testbench, outside CI; ``leantank:spec:band_high*`` and
       ``leantank:spec:predicted_frequency*``.
