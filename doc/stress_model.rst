Stress model
============

Every PMOS of a cell gets its own threshold shift from a power law in stress time, scaled by an Arrhenius term for temperature and a bias term for its gate voltage. The Stress stage (``ivage stress CELL CORNER``) works the shift out from the gate and source voltages that the States stage simulated at the corner's own process, temperature and supply, and writes it to ``build/stress/CORNER/CELL.csv``. The Age stage then puts it into the netlist. The kit's device models are never edited.

Model
-----

The shift of one PMOS after t years is

.. code-block:: text

   dVth = A * S(Vgs) * exp((EA / k) * (1/Tref - 1/T)) * (D * t / 1 year)^n

where k is the Boltzmann constant, T the corner temperature in kelvin (degrees C + 273.15) and D the duty from the usage profile. A is defined at the reference stress, ``|Vgs|`` = 1.80 V at Tref under DC stress for one year, so the bias term is 1 there. The parameters are read from ``corners/nbti.toml``.

.. list-table::
   :header-rows: 1
   :widths: 8 14 16 62

   * - Symbol
     - Value
     - Bounds
     - Source
   * - A
     - 55.9 mV
     - 5 to 200 mV
     - fitted amplitude, NBTI inverter study [#inverter]_, Result and discussion, Aging effect ("A is equal to 0.0559 with n equal to 0.232"). The study gives A without a unit, and we read it in volts.
   * - n
     - 0.232
     - 0.10 to 0.25
     - the same fit; the range is from the Introduction of that study
   * - EA
     - 70 meV
     - 60 to 80 meV
     - the middle of the range (60 to 80 meV) given in the Introduction of that study
   * - Tref
     - 300.15 K
     -
     - the constant 27 C of that study's Methodology
   * - E0
     - 2 MV/cm
     -
     - soft-error study [#soft]_, section 2.3.2 PMOS degradation due to NBTI
   * - tox
     - 4.23 nm
     -
     - ``toxe`` of the kit's ``sky130_fd_pr__pfet_01v8_hvt``, read from ``libs.tech/combined/continuous/models_fet.spice``

.. [#inverter] NBTI reliability simulation of a CMOS inverter with HSPICE MOSRA and PTM high-performance models, 16 to 45 nm (International Conference on Electrical and Electronic Technology, 2016).
.. [#soft] Impact of static, dynamic and aging variations (HCI and NBTI) on the soft error rates of combinational logic.

Section 2.3.2 of the soft-error study also uses an activation energy of 0.13 eV. It lies outside the inverter study's range, so we do not take it.

Every value in ``corners/nbti.toml`` is a string with its unit (``A = "55.9 mV"``), and n is a plain number in a string (``n = "0.232"``). The reader accepts V and mV, eV and meV, K, and MV/cm, V/cm and V/m. A bare TOML number, a unit of the wrong kind (A in eV), a value outside its bounds, a missing key and an unknown key are all refused. Tref and E0 must be positive.

tox is read from every ``toxe`` between ``.subckt sky130_fd_pr__pfet_01v8_hvt`` and its ``.ends``. The kit gives 4.23E-9 in all 48 bins. A model file with different values or with none is an error.

Bias term
---------

.. code-block:: text

   S(Vgs) = (|Vgs| - |Vth0|) / (1.80 V - |Vth0|) * exp((Eox - Eox,ref) / E0)
   Eox     = (|Vgs| - |Vth0|) / tox
   Eox,ref = (1.80 V - |Vth0|) / tox

S is 0 when ``|Vgs|`` <= ``|Vth0|``. Vgs is the gate voltage less the higher of the two diffusion voltages, which is the source that the States stage reports. A gate at or above that source is not stressed, so ``|Vgs|`` is taken only when Vgs is negative. This matters in stacks, where a PMOS can have its gate at Vdd and both diffusions near ground.

S exceeds 1 above 1.80 V (ff_n40C_1v95) and drops fast below it, because pfet_01v8_hvt has a large threshold. At ss_100C_1v60, S(1.60 V) is 0.633.

Threshold of the unit device
----------------------------

``|Vth0|`` is measured once per process corner and temperature on a unit ``sky130_fd_pr__pfet_01v8_hvt`` with W = 1 um and L = 0.15 um, the size of every PMOS in clkinv_8 and nor3_4. Source and bulk are grounded and the drain is held at -0.1 V. The gate is swept from 0 to -1.95 V in 1 mV steps, and ``|Vth0|`` is the ``|Vgs|`` at which ``|Id|`` reaches 100 nA x W/L (667 nA). The deck is ``ivage/templates/vth0.sp.j2``. It loads the combined model library at the corner's process and sets ``.temp``. A failed measure is an error. The value is kept in ``build/vth0/PROCESS_TEMP.json`` (for instance ``tt_025C.json``) together with the hash of the deck, and it is measured again when the deck or the kit changes. The values below came from the ``ivage stress`` runs of 2026-12-19 that made the worked example at the end of this page, and the aging check of CI run d36cbf6 (``doc/results.rst``, section "Hand calculations") measured the same four at 25, 125 and -40 C and ss 100 C.

.. list-table::
   :header-rows: 1

   * - Process
     - Temperature
     - abs(Vth0)
   * - tt
     - -40 C
     - 1.0135 V
   * - tt
     - 25 C
     - 0.8717 V
   * - tt
     - 125 C
     - 0.6585 V
   * - tt
     - 150 C
     - 0.6070 V
   * - ss
     - 100 C
     - 0.7913 V

At tt 25 C the BSIM4 model's own threshold at the same bias is 0.859 V, and ``tests/test_stress.py`` checks that the two agree within 30 mV.

Usage profiles
--------------

A profile is a file ``corners/PROFILE.toml``, and the corner name carries its name. Two kinds exist.

A probability profile gives the chance that each input pin is 1, with the pins independent of each other. ``sp50.toml`` sets every pin to 0.5:

.. code-block:: toml

   kind = "probability"
   probability = "0.5"

   [pins]
   A = "0.9"

The optional ``[pins]`` table overrides single pins (the line ``A = "0.9"`` is an example, and ``sp50.toml`` leaves the table empty). Probabilities are strings between 0 and 1. An unknown key, a probability outside 0 to 1, a bare number, and an override that names a pin the cell lacks are errors.

The ``dc`` profile (``kind = "dc"``) stresses every PMOS for the whole time at ``|Vgs|`` = Vdd. It bounds every realistic profile from above and needs no bias states, only the PMOS list of ``build/states/CELL.json``.

Duty
----

For a probability profile, the Stress stage reads ``build/states/bias/OP/CELL.json``, which ``ivage states CELL --corner OP`` writes from the same operating-point deck as ``build/states/CELL.json`` but at the operating point OP of the corner. That run must give the same truth table, or it fails. Each input vector v has the probability P(v), the product of its pins' probabilities. The vectors are combined by equivalent stress time:

.. code-block:: text

   D * S  ->  ( sum over v of P(v) * S(Vgs,v)^(1/n) )^n

This reduces to D^n when every stressed vector has S = 1. Recovery is not modelled beyond this duty scaling. The report gives, per PMOS:

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - ``device``
     - instance name in the extracted netlist (``X5``)
   * - ``gate``
     - its gate node (``A.t18``)
   * - ``duty``
     - D, the sum of P(v) over the vectors with S > 0
   * - ``stress_bias_v``
     - the P-weighted mean of abs(Vgs) over those vectors, in volts
   * - ``bias_factor``
     - S_eff = (sum of P(v) * S^(1/n))^n / D^n, or 0 when D = 0
   * - ``dvth_v``
     - A * S_eff * Arrhenius term * (D * t)^n in volts, to 6 significant digits

Under ``dc``, D = 1, the stress bias is Vdd and the bias factor is S(Vdd).

In a series stack the lower devices see less stress. In nor3_4 the A devices sit at VPWR and are stressed whenever A = 0. The C devices see the full supply only when A = B = 0, and in the other vectors with C = 0 their source floats near 0.5 V, below ``|Vth0|``. At tt_025C_1v80_nbti_10y_sp50 this gives 79.74 mV for the A devices, 74.53 mV for B (D = 0.375) and 57.81 mV for C (D = 0.125).

Shift in the netlist
--------------------

The Age stage puts a DC source in series with the gate of each stressed PMOS. The source raises the gate by dVth, so the device conducts as if its threshold magnitude had grown by dVth. The value is written in volts with four significant digits:

.. code-block:: text

   X5 VPWR.t6 A.t18__nbti Y.t6 VPB.t1 sky130_fd_pr__pfet_01v8_hvt ...
   Vnbti_X5 A.t18__nbti A.t18 DC 0.07974

Worked example
--------------

clkinv_8 at tt_025C_1v80_nbti_10y_sp50. Each of the 12 PMOS has Vgs = -1.80 V when A = 0 and 0 V when A = 1, so D = 0.5 and S = 1. The Arrhenius term at 298.15 K is exp((0.070 / 8.617333e-5) * (1/300.15 - 1/298.15)) = 0.98201, and (0.5 * 10)^0.232 = 1.45265. Then

.. code-block:: text

   dVth = 0.0559 V * 1 * 0.98201 * 1.45265 = 0.079742 V

``ivage stress clkinv_8 tt_025C_1v80_nbti_10y_sp50`` writes ``dvth_v`` = 0.0797423 for every device. The same command gives these shifts for clkinv_8 at the other corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - abs(Vth0)
     - S
     - dVth
   * - tt_n40C_1v80_nbti_10y_sp50
     - 1.0135 V
     - 1
     - 37.31 mV
   * - tt_025C_1v80_nbti_10y_sp50
     - 0.8717 V
     - 1
     - 79.74 mV
   * - tt_125C_1v80_nbti_10y_sp50
     - 0.6585 V
     - 1
     - 158.08 mV
   * - ss_100C_1v60_nbti_10y_sp50
     - 0.7913 V
     - 0.633
     - 87.27 mV
   * - ss_100C_1v60_nbti_10y_dc
     - 0.7913 V
     - 0.633
     - 102.50 mV
   * - tt_150C_1v80_nbti_10y_dc
     - 0.6070 V
     - 1
     - 209.44 mV

Fitting the model to a ring
---------------------------

``ivage fit SERIES.csv`` fits A, n and EA to a ring-frequency series that a shuttle team measured on its own silicon. The series has the columns ``years``, ``temp_c`` and ``freq_shift_pct``, the last negative for a ring that got slower. Each temperature maps to the operating point ``tt_TTTC_1v80``, since the ring is measured on a typical part at the nominal supply.

The model goes from the parameters to a shift and from the shift to a frequency. The shift of the ring's PMOS at each point comes from the Stress stage's own terms at that operating point under the sp50 profile: a duty of 0.5 and a bias factor of 1, because each PMOS sees ``|Vgs|`` = 1.80 V while its input is low. The frequency comes from the ring's sensitivity curve at that temperature, the ring run with 0 to 300 mV on every PMOS in nine steps and interpolated with scipy's PCHIP, which keeps the curve monotone between its points. A shift below 0 or above 300 mV is an error and is never extrapolated.

lmfit minimises the residuals relative to each measured shift, because the shifts of a series span two decades from 0.1 to 10 years, by Levenberg-Marquardt with at most 4000 evaluations. The bounds of n (0.10 to 0.25) and EA (60 to 80 meV) are the model's. A's lower bound is the model's 5 mV. Its upper bound is the largest A whose shift at the series' longest time and hottest temperature stays on the curve with n and EA at any of the four ends of their ranges, and never more than the model's 0.2 V. The fit prints it. For a series that ends at ten years at 125 C this is 93.702 mV, reached with n at 0.25 and EA at 80 meV, where A = 0.2 V would give 640 mV (fit test of the ring run, ``doc/results.rst``, section "Fit test"). Below two years of stress D x t is under 1, so the low end of n then sets the bound. Every candidate inside these bounds stays on the curve at every point of the series.

Before fitting, every point is inverted through its curve. A point whose shift lies past the curve's end, or which needs more shift than A at its bound reaches there, fails with a message that names the point. EA needs two temperatures, so a series at one temperature holds EA at the model's 70 meV, fits A and n only, and says so. A missing column, a cell that is not a number, a negative or zero time, a shift that is not negative, a temperature that is not whole degrees, an empty file and a point given twice each fail with a message that names the line.
