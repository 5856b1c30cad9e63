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

Single devices
--------------

The two changes act on single devices as below: one w = 1 um, l = 0.15 um device of each kind at tt_025C_1v80 with |Vgs| = 1.80 V, in the linear region at |Vds| = 50 mV and in saturation at |Vds| = 1.80 V. The currents are in uA, and the percentages are against the row above (``ivage study --devices``, run of 2026-12-19).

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
