Extraction
==========

Every cell is extracted from the kit's layout with Magic, with resistance (``extract do resistance``, ``extresist all``), into one flat subcircuit in the kit's port order. Two things are then added to every MOSFET line, and both are fixed by the rules below, which were written down before any netlist of this kind was simulated.

Source and drain resistance is counted once
-------------------------------------------

The kit's device subcircuits in ``libs.tech/combined/continuous/models_fet.spice`` give each device a diffusion resistance of its own, ``rsh * nrd`` on the drain and ``rsh * nrs`` on the source, with ``nrd = nrs = 0.14 / w`` squares by default. For ``sky130_fd_pr__pfet_01v8_hvt`` the sheet resistance is ``swx_nrds = 361 * nf / w + 1489`` ohm, so a w = 1 um PMOS gets 259 ohm a side. For ``sky130_fd_pr__nfet_01v8`` it is ``89.1 * nf / w + 443.5``, 75 ohm a side.

Magic's extract style for sky130A already puts the same diffusion into the RC network: ``resist (*pdiff,*psd)/active 197000`` and ``contact pdc,psc 585000`` (milliohm per square and per cut), and the same for n diffusion at 120000 and 185000. Magic knows how many cuts each device has and how far the current runs through diffusion to reach them, and the model's default does not. So every MOSFET of an RC netlist gets ``nrd=0 nrs=0``, and the layout's resistance stands alone. A C-only netlist has no layout resistance, so its devices keep the model's own.

Length of diffusion from the layout
-----------------------------------

The models have BSIM4's stress effect (``saref = sbref = 3 um``, ``ku0``, ``kvth0``), which is off when a device carries no ``sa`` and ``sb``, and the kit's CDL gives every device an ``sa``, ``sb`` and ``sd``. Magic writes none of them, so ivage measures them from the kit's GDS (``libs.ref/sky130_fd_sc_hd/gds``) with the klayout Python module:

- A gate is poly (66/20) over diffusion (65/20). Its channel runs across the two sides that touch diffusion outside the poly, along x or y.
- ``sa`` and ``sb`` are the distances along the channel from the gate's two edges to the ends of its diffusion, through any other gates on the same diffusion. ``sa`` is on the side of the smaller coordinate. The models use the two alike.
- ``sd`` is the spacing to the nearest other gate along the channel, and is left out where there is none. With ``nf = 1`` the models do not read it.
- Where the diffusion outline changes across the gate's width, the gate is cut into slices at every change, and the slices are combined as BSIM4 combines fingers, 1 / (sa_eff + L/2) = sum of (w_i / W) / (sa_i + L/2), and the same for ``sb``.

Each gate is matched to Magic's device by position. ``ext2sim`` writes the devices in the same order as ``ext2spice``, with their coordinates, and each pair is checked by its nets, model, width, length and diffusion areas. A device whose position lies in no layout gate, or in two, and a gate that holds no device or two, are errors.

The two examples below show the effect. On the NMOS bank of clkinv_8 the eight fingers share one diffusion 3.69 um long, so the end fingers see 0.265 um on one side and 3.275 um on the other. fa_1's output PMOS (W = 1 um) has 0.26 um of diffusion on its outer side, and on its inner side 0.26 um over 0.58 um of its width and 2.465 um over the rest, so sb_eff = 0.452 um.

Netlist variants
----------------

The study below runs the same characterisation on six netlists of each cell, on the kit's grid at tt_025C_1v80 with no refinement. ``ivage extract CELL --parasitics VARIANT`` writes each one.

.. list-table::
   :header-rows: 1

   * - Variant
     - Network
     - Device parameters
   * - ``flow``
     - RC
     - as extracted, the flow of commit c25bff7
   * - ``nrd0``
     - RC
     - ``nrd=0 nrs=0``
   * - ``nodiffr``
     - RC, with diffusion sheet and contact resistance set to 1 milliohm in a copy of the tech file
     - as extracted
   * - ``uniform``
     - RC
     - ``nrd=0 nrs=0`` and the CDL's ``sa=0.265 sb=0.265 sd=0.28`` on every device
   * - ``rc``
     - RC
     - ``nrd=0 nrs=0`` and ``sa``, ``sb``, ``sd`` from the layout (the product's netlist)
   * - ``c``
     - C only
     - the model's ``nrd`` and ``nrs``, ``sa``, ``sb``, ``sd`` from the layout

The study reports. The product's netlist is fixed by the rules above, and the medians do not choose between the variants.

Results
-------

The first table gives each cell's kit median, the median of abs(ours - kit) / kit over every delay and slew entry of all its arcs, 49 grid points an arc. The second gives the signed median of (ours - kit) / kit per table. Both are the output of ``make study``, which ends with ``ivage study --report`` (study run of 2026-12-20, from commit d993286 with the run folders of commit a5ca762; 528 arcs, 5.6 CPU hours on the development machine).

.. list-table::
   :header-rows: 1

   * - Netlist
     - clkinv_8
     - nor3_4
     - maj3_1
     - mux2i_2
     - fa_1
     - a222oi_1
   * - ``flow``
     - 3.6%
     - 10.6%
     - 10.2%
     - 13.3%
     - 12.8%
     - 10.4%
   * - ``nrd0``
     - 5.7%
     - 6.1%
     - 5.9%
     - 8.7%
     - 7.6%
     - 6.7%
   * - ``nodiffr``
     - 8.8%
     - 5.8%
     - 5.5%
     - 5.8%
     - 6.8%
     - 8.0%
   * - ``uniform``
     - 10.2%
     - 12.8%
     - 4.0%
     - 10.4%
     - 6.1%
     - 11.9%
   * - ``rc``
     - 5.0%
     - 7.0%
     - 4.9%
     - 9.1%
     - 5.2%
     - 7.5%
   * - ``c``
     - 8.5%
     - 8.2%
     - 3.4%
     - 11.9%
     - 5.0%
     - 7.4%

.. list-table::
   :header-rows: 1

   * - Cell
     - Netlist
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
   * - clkinv_8
     - ``flow``
     - +1.8%
     - +1.4%
     - +5.5%
     - +7.2%
   * - clkinv_8
     - ``nrd0``
     - -1.2%
     - -1.8%
     - +2.1%
     - +3.4%
   * - clkinv_8
     - ``nodiffr``
     - -4.3%
     - -4.3%
     - -2.2%
     - +1.1%
   * - clkinv_8
     - ``uniform``
     - -14.1%
     - +3.0%
     - -2.1%
     - +4.2%
   * - clkinv_8
     - ``rc``
     - -0.3%
     - -1.7%
     - +2.1%
     - +3.6%
   * - clkinv_8
     - ``c``
     - -8.5%
     - -9.0%
     - -8.6%
     - -8.1%
   * - nor3_4
     - ``flow``
     - +5.1%
     - +11.0%
     - +17.5%
     - +13.7%
   * - nor3_4
     - ``nrd0``
     - -0.4%
     - +8.1%
     - +11.6%
     - +9.0%
   * - nor3_4
     - ``nodiffr``
     - -6.0%
     - +4.8%
     - +2.3%
     - +1.7%
   * - nor3_4
     - ``uniform``
     - -13.3%
     - +16.8%
     - +1.8%
     - +13.3%
   * - nor3_4
     - ``rc``
     - +1.1%
     - +8.6%
     - +12.5%
     - +9.0%
   * - nor3_4
     - ``c``
     - -10.0%
     - -2.5%
     - -8.7%
     - -9.3%
   * - maj3_1
     - ``flow``
     - +8.0%
     - +1.7%
     - +21.4%
     - +9.9%
   * - maj3_1
     - ``nrd0``
     - +1.1%
     - -4.3%
     - +13.4%
     - +2.6%
   * - maj3_1
     - ``nodiffr``
     - +2.8%
     - -2.9%
     - +11.7%
     - +2.5%
   * - maj3_1
     - ``uniform``
     - -2.3%
     - -9.2%
     - +1.1%
     - +3.9%
   * - maj3_1
     - ``rc``
     - -1.8%
     - -2.6%
     - +7.1%
     - +4.6%
   * - maj3_1
     - ``c``
     - +0.8%
     - +2.3%
     - +3.9%
     - +3.7%
   * - mux2i_2
     - ``flow``
     - +8.7%
     - +10.6%
     - +18.6%
     - +21.2%
   * - mux2i_2
     - ``nrd0``
     - +4.2%
     - +5.6%
     - +11.9%
     - +12.5%
   * - mux2i_2
     - ``nodiffr``
     - -11.2%
     - -3.0%
     - -4.5%
     - +2.0%
   * - mux2i_2
     - ``uniform``
     - -8.3%
     - +12.6%
     - +2.9%
     - +18.2%
   * - mux2i_2
     - ``rc``
     - +2.2%
     - +6.6%
     - +10.2%
     - +13.8%
   * - mux2i_2
     - ``c``
     - -17.3%
     - -6.7%
     - -18.0%
     - -6.9%
   * - fa_1
     - ``flow``
     - +13.4%
     - +3.1%
     - +28.1%
     - +9.9%
   * - fa_1
     - ``nrd0``
     - +6.4%
     - -3.4%
     - +20.1%
     - +1.8%
   * - fa_1
     - ``nodiffr``
     - +5.4%
     - -1.3%
     - +11.7%
     - +2.1%
   * - fa_1
     - ``uniform``
     - +1.8%
     - -8.3%
     - +6.7%
     - +1.8%
   * - fa_1
     - ``rc``
     - +2.3%
     - -1.2%
     - +9.6%
     - +4.6%
   * - fa_1
     - ``c``
     - +2.7%
     - +4.4%
     - +0.3%
     - +6.2%
   * - a222oi_1
     - ``flow``
     - +0.3%
     - +7.9%
     - +6.0%
     - +11.9%
   * - a222oi_1
     - ``nrd0``
     - -4.9%
     - +1.7%
     - -0.9%
     - +3.9%
   * - a222oi_1
     - ``nodiffr``
     - -7.7%
     - +4.2%
     - -3.2%
     - +6.5%
   * - a222oi_1
     - ``uniform``
     - -17.7%
     - +10.4%
     - -9.4%
     - +9.2%
   * - a222oi_1
     - ``rc``
     - -10.8%
     - +3.8%
     - -4.2%
     - +5.2%
   * - a222oi_1
     - ``c``
     - -17.4%
     - +2.4%
     - -14.7%
     - +3.1%

The product's netlist (``rc``) is within the 10% bound for every cell on the kit's grid. signoff's reference check on the refined tables of the written library gives 5.41, 6.98, 4.38, 8.03, 5.04 and 6.89% for the same cells (``doc/results.rst``, section "Kit medians", characterised run).

Each arc is compared with the kit's timing group of the same output, related pin and sense. mux2i_2 (pin S) and fa_1 (the SUM arcs) are the only cells whose kit tables hold two groups for one pin pair, one for each sense. For these two the ``flow``, ``nrd0`` and ``uniform`` figures are lower than in the scratch run of commit c25bff7 that started this study (14.7, 9.8 and 12.8% for mux2i_2, and 15.2, 13.7 and 7.8% for fa_1). Matching every arc to the first group of its pin pair instead gives back exactly 14.7 and 9.8% for mux2i_2 and 15.2 and 13.7% for fa_1, so that run compared half of those arcs with tables of the other sense. The other four cells agree with it to the digit.

The double count was the larger error. Zeroing ``nrd`` and ``nrs`` brings nor3_4, maj3_1 and a222oi_1 from about 10.5% to about 6%, and lowers every rise transition median by 3 to 8 points, but the rise transitions of nor3_4, maj3_1, mux2i_2 and fa_1 stay 11 to 20% slow. The layout's lengths of diffusion then speed up the rise where PMOS sit on short diffusions, most in fa_1 (rise transition from +20.1 to +9.6%) and maj3_1 (+13.4 to +7.1%), and raise every cell's fall delay median by 0.1 to 2.2 points, since short diffusions slow the NMOS. clkinv_8 is the one cell that the flow's netlist fits best (3.6%).

Single devices
--------------

The two changes act on single devices as below: one w = 1 um, l = 0.15 um device of each kind at tt_025C_1v80 with ``|Vgs|`` = 1.80 V, in the linear region at ``|Vds|`` = 50 mV and in saturation at ``|Vds|`` = 1.80 V. The currents are in uA, and the percentages are against the row above (``ivage study --devices``, run of 2026-12-19).

.. list-table::
   :header-rows: 1

   * - Device parameters
     - PMOS linear
     - PMOS saturated
     - NMOS linear
     - NMOS saturated
   * - the model's own nrd and nrs, no sa or sb
     - 11.64
     - 133.7
     - 59.54
     - 476.9
   * - ``nrd=0 nrs=0``
     - 13.22 (+13.5%)
     - 143.1 (+7.0%)
     - 72.03 (+21.0%)
     - 502.5 (+5.4%)
   * - ``nrd=0 nrs=0 sa=sb=0.265``
     - 14.58 (+10.3%)
     - 166.5 (+16.4%)
     - 69.18 (-4.0%)
     - 474.8 (-5.5%)
   * - ``nrd=0 nrs=0 sa=sb=1.5``
     - 13.07 (-1.1%)
     - 140.7 (-1.7%)
     - 72.33 (+0.4%)
     - 505.5 (+0.6%)

The last two rows are against the ``nrd=0 nrs=0`` row. In the linear region the on-resistance falls by 512 ohm for the PMOS and 146 ohm for the NMOS when ``nrd`` and ``nrs`` are zeroed. A hand calculation from the model file's expressions gives 2 x 259 = 518 ohm and 2 x 74.6 = 149 ohm, and ``tests/test_study.py`` holds the measured drop to within 5% of it. Short diffusions speed the PMOS up and slow the NMOS down, while the inner fingers of a multi-finger device, with 1.5 um or more on each side, see little of either.

Cause of the ss and ff misses: method
-------------------------------------

At tt_025C_1v80 and tt_100C_1v80 every cell meets the kit median, and at ss_100C_1v60 and ff_n40C_1v95 some do not. The plan (section "Corners") names two suspected causes, both measured by a review probe only. The combined models' ss and ff sections are narrower than the kit's original corner models, and the kit's ff libraries state ``best_edges``, so their one table per pin pair is the fastest side state. Neither explains nor3_4's ff cell_fall, whose kit delays at large slews lie near zero. The study below measures the first cause and the weight of the entries near zero, with the rule fixed here before any of its results was seen.

The product's netlist of each of the six cells is characterised on the kit's grid at ss_100C_1v60 and ff_n40C_1v95 with no refinement, once with each model set:

.. list-table::
   :header-rows: 1

   * - Model set
     - Library
     - Section
   * - ``combined``
     - ``libs.tech/combined/sky130.lib.spice``, which the product and signoff load
     - the corner's process (``ss``, ``ff``)
   * - ``original``
     - ``libs.tech/ngspice/sky130.lib.spice``, the kit's original corner models
     - the corner's process (``ss``, ``ff``)

The deck, its options, the netlist, the temperature and the supply are the same in both runs, so the two differ in the model library alone. The original models are the comparison because the review probe of the plan's section "Corners" found that they reproduce the kit's clkinv_8 ff/tt and ss/tt delay ratios within 1%, where the combined models miss them by 4 to 7%. If the narrower sections cause the misses, the original models should bring those cells closer to the kit. The written libraries keep loading the combined models whatever the study shows, and no bound changes. ``ivage study CELL rc ARC --corner OP --models SET`` runs one arc into ``build/study/rc/OP/SET/CELL/ARC.json``, and ``make study-corners`` runs every arc of both corners and model sets (one target an arc) and then ``ivage study --corners-report``, which prints the four readings below and writes them to ``build/study/corners.rst``.

Each arc is compared with the kit's timing group of its output, related pin and sense, as in the study of netlist variants, and every relative error is (ours - kit) / abs(kit).

a. The kit median of each cell, corner and model set: the median of the absolute relative error over every delay and slew entry of all the cell's arcs, against the kit's library at the same operating point.
b. The signed median of each cell, corner and model set for each of cell_rise, cell_fall, rise_transition and fall_transition.
c. The share of delay entries (cell_rise and cell_fall) whose kit value lies under 10 ps in magnitude, and beside it the median absolute relative error of the remaining entries, which are every slew entry and every delay entry at or above 10 ps in magnitude. A kit delay of exactly 10 ps or -10 ps counts among the remaining entries. The 10 ps cut is a reading of how much of a median comes from delays near zero, where a relative error grows without bound. It is not a bound, and no cell is judged against it.
d. Our combined-model tables at ff_n40C_1v95 against the kit's libraries at ff_n40C_1v76, ff_n40C_1v65 and ff_100C_1v95, and at ss_100C_1v60 against ss_100C_1v40 and ss_n40C_1v60, as each cell's median at each library. A process corner narrower than the kit's acts much like a change of supply or temperature, so the library with the least median, the kit's own at the same operating point included, names the condition that our tables match best. Where that library's index grid of a pin pair equals the grid of our table, the entries are compared one by one. Where it differs, our table is interpolated bilinearly, as OpenSTA reads it, at each kit point inside our table, and the kit points outside it are left out and counted. The report states for each library which of the two applies. The units of the two kit libraries must agree.

A kit entry of zero, a missing kit table, a missing result file, an arc whose status is not pass, an arc whose grid is not the kit's grid in a to c, and a kit library that cannot be read stop the report with an error. No entry is skipped or counted as zero. An arc that fails after its retries is written as a failed result. The report then gives its cell, corner and model set no figure, names them with the reason under the tables, and exits with an error after writing the rest. This handling was added after the first full run stopped at nor3_4's failed arcs at ff_n40C_1v95 with the original models, and it changes no figure.
