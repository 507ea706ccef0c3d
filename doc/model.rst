Loop model
==========

The loop model is a set of real-number SystemVerilog block models in ``model/``, wrapped around
the control logic and simulated in Icarus. Every parameter comes from block simulations that
``model/fit.py`` runs at the corner it is given, so the model carries no numbers of its own and
moves with the circuits. The model gives the loop bandwidth, phase margin, cold lock, relock
and band search rows, and the loop bench compares it with the transistor loop on a phase step.

Block models
------------

.. csv-table::
   :header: "Module", "Behaviour"
   :widths: 26, 74

   "numira_ring_model", "Frequency from vctrl on each band's fitted curve, piecewise linear,
   times the bias level. Each edge is placed from the ideal time of the previous one. Stopped
   while run is low."
   "numira_pfd_model", "Tristate PFD. Both outputs clear one fitted reset width after both are
   set, and an edge that arrives during the reset is lost."
   "numira_pump_model", "Up and down currents and leakage against vctrl from the fitted tables.
   With cp_enable low it leaks the idle table's current, and the off table applies only with the
   PLL disabled. The preset follower is a conductance to its fitted target."
   "numira_filter_model", "R1 in series with C1, C2 across, solved exactly between events, so
   each pump pulse's charge is exact whatever the time step."
   "numira_divider_model", "Divide by 2 and by M with the fitted clock-to-feedback delay and
   release count."
   "numira_analog", "The blocks above wired as in ``circuits/numira_pll.spice``, with the bias
   as one time constant, and ``real vctrl`` for assertions."
   "numira_pll_model", "``numira_ctrl`` and ``numira_analog``, with the assertions below."

The model asserts that lock never rises unless the phase error at the PFD has stayed within
±2 ns for the 32 reference cycles before it, that the band code does not change in standby,
and that vctrl lies within 0.80 to 1.25 V when lock rises. Each failure increments
``assertion_failures`` and prints ``ASSERTION FAILED``.

The model runs with ``+numira_params=PATH``. The logic bench's edge cases add ``ring_scale``,
``vctrl_start``, ``pfd_offset_ps``, ``fb_alternate_ps`` and ``leak_scale``. The model bench's
drift case adds ``numira_drift`` (a second parameter file), ``drift_start_us`` and
``drift_us``, over which the ring moves linearly to the second file's curves.

Fit
---

``python3 model/fit.py --out DIR`` runs the decks below at the corner in ``$SIGNOFF_HEADER``
and writes ``DIR/numira_params.txt``, one ``name value`` line each in SI units, and prints the
fitted values. The decks share nothing, so the result does not depend on the order in which
they end. ``fit(env, out_dir)`` does the same from Python. The characteristics generator reads
the printed values into the table of fitted block parameters.

.. csv-table::
   :header: "Parameters", "Deck"
   :widths: 26, 74

   "``ring_vctrl_*``, ``ring_freq_*``", "Ring with its bias and the divide-by-2 as load, one
   transient for each band at each of 0.80, 1.025 and 1.25 V, with the bias filters bypassed as
   in the search. Neither vctrl nor the band moves inside a transient."
   "``vmid``, ``pump_*``", "Operating points of the pump with up on, down on, both off and
   disabled, vctrl from 0.60 to 1.40 V in 50 mV steps. The pump current is the mean of up and
   down."
   "``filter_r1``, ``filter_c1``, ``filter_c2``", "Admittance of numira_filter at five
   frequencies from 1 kHz to 1 GHz."
   "``pfd_reset``", "Up and down widths with aligned inputs, the pump as load."
   "``divider_*``", "Divide-by-2, divide-by-M and output buffer at 1.2 GHz, from release."
   "``bias_settle``, ``preset_*``", "Bias start-up from enable: the time after which vmid, every
   bias line and every filtered node stays within 1 % of its final value. Preset from an empty
   filter to within 5 mV, and the conductance whose exact settle in the filter model matches."

Budget
------

``model/budget.py`` computes the loop from the fitted parameters, after "Charge-pump
phase-locked loops: components, transfer functions, dynamics and phase noise", section
Transfer Functions and Dynamics. The filter impedance is

.. math::

   Z(s) = \frac{1 + s R_1 C_1}{s \left(C_1 + C_2 + s R_1 C_1 C_2\right)}

Each reference cycle the pump delivers a charge that the loop treats as an impulse at the
reference edge, so the open-loop gain is the z-transform of the sampled impulse response of
the filter and ring,

.. math::

   h(t) = K \left(t + (\tau_z - \tau_p)\left(1 - e^{-t/\tau_p}\right)\right), \quad
   K = \frac{I_{cp} K_{vco}}{N (C_1 + C_2)}, \quad
   \tau_z = R_1 C_1, \quad \tau_p = \frac{R_1 C_1 C_2}{C_1 + C_2}

.. math::

   L(z) = T K \left( \frac{T z^{-1}}{(1 - z^{-1})^2}
          + (\tau_z - \tau_p) \left( \frac{1}{1 - z^{-1}} - \frac{1}{1 - e^{-T/\tau_p} z^{-1}} \right) \right),
   \quad z = e^{j 2 \pi f T}

with T the reference period, Kvco in Hz/V at the band's lock point and N the ring's division
to the reference. The unity-gain frequency is found by bisection on a logarithmic scale below
half the reference rate, and the phase margin is 180° plus the phase of L there. The budget
runs every N from 12 to 24 and every band that reaches N × 50 MHz within 0.80 to 1.25 V. Kvco is
the slope of the band's curve at the lock voltage, blended across a control point so that it
does not jump, and Icp is the pump current there. The rows loop_bw_low, loop_bw_high and
loop_pm take the least and greatest crossover and the least margin.

The closed-loop transfers to the output phase are N L/(1 + L) from the reference, 1/(1 + L)
from the free-running ring, (2πN/Icp) L/(1 + L) from pump current, and, for R1's series noise
voltage, 2π Kvco/s times the divider of C2 against R1 and C1 times 1/(1 + L).

Jitter estimate
---------------

``model/noise.py`` estimates the integrated jitter of the output clock from 10 kHz to 25 MHz
for the jitter rows. It is an estimate from simulated sensitivities and device noise with the
reference taken as noiseless, and never the jitter of a noiseless run, because ngspice's
devices are silent in a transient. The supply is taken as quiet, and the estimate has no
supply line. Each source's noise is taken to the ring's frequency noise S, then to phase as
S/(2πf)² times its closed-loop transfer, and the sources add in power, after the same
reference, section Noise Transfers and Phase Noise and Jitter. The jitter is
√(∫ Sφ df)/(2π f_ring). The ring is simulated once, at the loop with the lowest control
voltage of the budget's sweep, and every other N and band scales its frequency noise by the
square of the ring frequency. The worst loop gives the figure.

.. csv-table::
   :header: "Line", "Noise", "To the ring's frequency"
   :widths: 20, 42, 38

   "ring stages", "``.noise`` current into n1 with every ring net held at each of 12 bias points
   of a cycle, split into the pull-up and pull-down halves", "Phase steps of 18 charge kicks of
   2 fC on n1, in the transient that also measures the period"
   "ring source and bias", "``.noise`` of the stopped ring with ringtop and ringbot held at
   their cycle means: every device of the bias, the ring's mirrors and the stopped stages, less
   the filter resistors", "Frequency step for a 5 µA step into ringtop and then ringbot, and the
   spread of the kicks there for white noise near the harmonics"
   "bias filter resistors", "The same run, the resistors ``xrpbias``, ``xrnbias`` and ``xrvmid``
   of numira_vco", "As the ring source"
   "charge pump", "``.noise`` of the pump with up and dn both on and out held at vctrl", "Noise
   slower than the reference passes as the window's mean (duty d squared) and wideband noise,
   read over 1 to 10 MHz, folds in as d(1 − d), with d the reset width times the reference rate"
   "R1", "4kTR at the corner's temperature", "R1's transfer above"

The source deck writes ngspice's whole noise plot, and each device's own vector is the sum of
its generators. The devices must add up to ngspice's total within 1 part in 10⁶ at every
frequency, or the estimate stops, so the split by device is exact. The estimate also stops when
a numira_vco with a ``filter_enable`` port lacks one of the three filter resistors, or when such
a name is not a kit resistor. The decks drive ``filter_enable`` high, so the filters are in.

The model bench writes ``noise_report.txt`` (the jitter, its lines, the simulated point and
the CPU time), ``phase_noise.txt`` (L(f) by line and in total, in dBc/Hz) and
``source_devices.txt`` (every source and sink device with its noise current into ringtop and
its jitter) in its ``noise`` folder. ``doc/plot_noise.py`` draws ``phase_noise.txt``. The split
by device at the corners and crossings and the check of the mapping on transistors are in the
design notes (Noise checks).

Benches
-------

``benches/loop.py`` serves two benches of ``signoff/numira.toml``. Both start with the fit.

.. csv-table::
   :header: "Figure", "How it is made"
   :widths: 26, 74

   "``bw_min_mhz``, ``bw_max_mhz``, ``pm_min_deg``", "The budget over every N and band (model
   bench)"
   "``cold_lock_us``", "Reset release to lock from vctrl = 0 V, worst of every N, through the
   control logic"
   "``relock_us``", "20 µs of standby, then release to lock, worse of N = 12 and 24, run at 125
   °C"
   "``search_failures``", "Search cases that end without lock, with cal_fail, with an assertion
   or with vctrl outside the control range"
   "``jitter_ps``", "The jitter estimate"
   "``lock_error_ps``, ``spur_dbc``, ``power_mw``", "The transistor loop at N = 24 (loop bench)"
   "``step_mismatch_pct``", "Largest difference of the model's and the transistors' phase-error
   trajectories, as a share of the first error (loop bench)"

The search cases are these:

- N = 20 with the ring scaled so that the band whose count lies nearest 64 runs 0.5 % above
  the target at vmid.
- The cold run whose kept band has the least reach, searched at the corner and then held while
  the ring drifts over 20 µs to its speed at the opposite extreme of temperature and supply
  (−40 °C and 1.89 V from ss, 125 °C and 1.71 V from ff and tt). The drift is measured on bands
  0, 4, 12 and 14 at 1.025 V and applied to every band as a speed ratio. Note that tt is
  searched at 25 °C, which is not an extreme.
- The cold start from vctrl = 0 V at N = 14.

The transistor loop presets the filter at the band whose N = 24 lock point lies nearest vmid,
starts the ring 300 ns before the pump closes, and closes the pump after twice the fitted bias
settle (at least 300 ns), so the phase step starts from a quiet loop. The model then runs from
the same band, vctrl, ring start and release, with its reference edges moved until its first
phase error matches the transistors' within 1 ps. Both runs are judged from the first
reference edge after the pump closes. The reference enters through a two-inverter driver on
its own supply, so the power row is that of the PLL and its spine alone.

Limits of the model
-------------------

- The ring's curves are extended linearly outside 0.80 to 1.25 V, and the pump tables are held
  at their ends outside 0.60 to 1.40 V, so the model is rough far outside the control range,
  for example early in a preset from 0 V.
- The PFD has no dead zone beyond its reset width, and the ring has no delay from vctrl to
  frequency. The pfdcp bench and the phase-step comparison check both on transistors.
- The PFD model uses one reset width for up and dn.
- The drift case scales every curve by one ratio per band, so a change of Kvco/f with
  temperature is left out.
