Loop model
==========

The loop model is a set of real-number SystemVerilog block models in ``model/``, wrapped
around the control logic and simulated in Icarus. Every parameter comes from block
simulations that ``model/fit.py`` runs at the corner it is given, so the model moves with the
circuits and never carries numbers of its own. The model gives the loop's bandwidth, phase
margin, cold lock, relock and band search figures, and it is compared with the transistor
loop on a phase step.

Block models
------------

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Module
     - Behaviour
   * - numira_ring_model
     - Frequency from vctrl on each band's fitted curve, piecewise linear, times the bias
       level. Each edge is placed from the ideal time of the previous one. Stopped while run
       is low.
   * - numira_pfd_model
     - Tristate PFD. Both outputs clear one fitted reset width after both are set, and an
       edge that arrives during the reset is lost.
   * - numira_pump_model
     - Up and down currents and the leakage against vctrl from the fitted tables. It runs
       from the PLL's enable, so with cp_enable low (the PFD in reset) it leaks the idle
       table's current, and the off table applies only with the PLL disabled. The preset
       buffer is a conductance to its fitted target.
   * - numira_filter_model
     - R1 in series with C1, C2 across, solved exactly between events, so the charge of each
       pump pulse is exact whatever the time step.
   * - numira_divider_model
     - Divide by 2 and by M with the fitted clock-to-feedback delay and release count.
   * - numira_analog
     - The blocks above wired as in ``circuits/numira_pll.spice``, with the bias as one time
       constant, and ``real vctrl`` for assertions.
   * - numira_pll_model
     - ``numira_ctrl`` and ``numira_analog``, with the three assertions below.

The model asserts that lock never rises unless the phase error at the PFD has stayed within
±2 ns for the 32 reference cycles before it, that the band code does not change in standby,
and that vctrl lies within 0.80 to 1.25 V when lock rises. Each failure increments
``assertion_failures`` and prints ``ASSERTION FAILED``.

You run the model with ``+numira_params=PATH``. The logic bench's edge cases use the optional
plusargs ``ring_scale``, ``vctrl_start``, ``pfd_offset_ps``, ``fb_alternate_ps`` and
``leak_scale``. The model bench's drift case adds ``numira_drift`` (a second parameter file),
``drift_start_us`` and ``drift_us``, over which the ring moves linearly to the second file's
curves.

Fit
---

``python3 model/fit.py --out DIR`` runs the benches below at the corner in
``$SIGNOFF_HEADER``, up to four ngspice runs side by side, and writes
``DIR/numira_params.txt``, one ``name value`` line each in SI units. The decks share nothing,
so the parameters do not depend on the order in which the runs end. ``fit(env, out_dir)`` does the same from Python and returns the values.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Parameters
     - Bench
   * - ``ring_vctrl_*``, ``ring_freq_*``
     - Ring with its bias and the divide-by-2 as load, one transient for each band at each
       of 0.80, 1.025 and 1.25 V. Neither vctrl nor the band moves inside a transient,
       because the ring's current settles over tens of nanoseconds after a step of vctrl,
       and a band switch stopped ngspice with "timestep too small" at ss and ff.
   * - ``vmid``, ``pump_*``
     - Operating points of the pump with up on, down on, both off and disabled, vctrl from
       0.60 to 1.40 V.
   * - ``filter_r1``, ``filter_c1``, ``filter_c2``
     - Admittance of numira_filter at five frequencies from 1 kHz to 1 GHz.
   * - ``pfd_reset``
     - Up and down widths with aligned inputs, the pump as load.
   * - ``divider_*``
     - Divide-by-2, divide-by-M and output buffer at 1.2 GHz, from release.
   * - ``bias_settle``, ``preset_*``
     - Bias start-up, and the preset from an empty filter to within 5 mV. The preset
       conductance is the one whose exact settle in the filter model matches.

Budget
------

``model/budget.py`` computes the open-loop gain of the sampled loop, the impulse-invariant
transform of the exact filter and the ring, after "Charge-pump phase-locked loops:
components, transfer functions, dynamics and phase noise", Transfer Functions and Dynamics.
It gives the unity-gain frequency and phase margin for every N from 12 to 24 and every band
that reaches N × 50 MHz within 0.80 to 1.25 V, with Kvco from the band's curve and Icp from
the pump tables at the lock voltage. ``model/noise.py`` uses its closed-loop transfers for
the jitter estimate.

Jitter estimate
---------------

``model/noise.py`` estimates the integrated jitter of the output clock from 10 kHz to 25 MHz.
It is an estimate from simulated sensitivities and device noise with the reference taken as
noiseless, and never the jitter of a noiseless run, because ngspice's devices are silent in a
transient. Each source's noise is taken to the ring's frequency, then through its closed-loop
transfer from the budget, and the sources add in power, after "Charge-pump phase-locked loops:
components, transfer functions, dynamics and phase noise", Noise Transfers and Phase Noise and
Jitter (Equations 30, 34 and 35). The ring is simulated once, in the band and at the control
voltage with the lowest vctrl of the budget's sweep, and every other N and band scales its
frequency noise by the square of the ring frequency. The worst loop gives the figure.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Line
     - Noise
     - To the ring's frequency
   * - ring stages
     - ``.noise`` current into n1 with every ring net held at each of 12 bias points of a
       cycle
     - Phase steps of 18 charge kicks of 2 fC on n1, in the transient that also measures the
       period
   * - ring source and bias
     - ``.noise`` of the stopped ring, ringtop and ringbot held at their cycle means: every
       device of the bias, the ring's mirrors and the stopped stages, less the filter
       resistors
     - Frequency step for a 5 µA step into ringtop and then ringbot, and the spread of 9 and 5
       kicks there for the white noise near the harmonics
   * - bias filter resistors
     - The same run, the resistors of the bias filters in numira_vco
     - As the ring source
   * - charge pump
     - ``.noise`` of the pump with up and dn both on and its output held at vctrl
     - Pump transfer at the duty of the reset width in a 50 MHz cycle
   * - R1
     - 4kTR at the corner's temperature
     - From R1's series source through C2 to vctrl

The pump's noise slower than the reference passes as the window's mean, and its wideband
noise folds in at the duty. The wideband level is the mean density over 1 to 10 MHz, where
the loop passes it. Near 1 GHz the pump's output has rolled off, and the level read there
(5.6 pA/√Hz at tt) put the pump's line about three times low in power.

The source deck writes ngspice's whole noise plot, with each device's own output noise, for
the holds on ringtop and ringbot and across both. A device's own vector is the sum of its
generators, and a kit device's inner elements are summed into its instance. The devices must
add up to ngspice's total within 1 part in 10^6 at every frequency, or the estimate stops, so
the split is exact. Each device reaches the holds through one transfer each, so the three
runs give its own ringtop, ringbot and cross spectra, and the device lines add in power to the
source lines. The filter resistors are found by name in numira_vco, ``xrpbias``, ``xrnbias``
and ``xrvmid`` after the line each one filters. The estimate stops when a numira_vco with a
``filter_enable`` port has no resistor of those names, or when such a name is not a kit
resistor. The decks drive ``filter_enable`` high, so the filters are in. A numira_vco without
the port gets no filter line.

The model bench writes these files in its ``noise`` folder:

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - File
     - Contents
   * - ``noise_report.txt``
     - The jitter, its lines, the simulated point, the pump's wideband level and the CPU
       time, with the estimate's note
   * - ``phase_noise.txt``
     - L(f) of the output clock by line and in total, in dBc/Hz
   * - ``source_devices.txt``
     - Every source and sink device, its line, its noise current into ringtop over 0.3 to
       2 MHz (the current that moves the ring as much) and its jitter in the worst loop

At tt on the release circuits the pump's line rose from 0.55 to 0.95 ps when the level moved
from 1 GHz (5.6 pA/√Hz) to 1 to 10 MHz (9.87 pA/√Hz), and the jitter from 46.61 to 46.62 ps
(model bench at tt, schematic ring and bias, extracted pump, before and after the change).
``doc/plot_noise.py`` draws every line of ``phase_noise.txt`` and the total, and it stops when
one of the four lines that every netlist has is missing. The split by device at every corner
and the check of the mapping on transistors are described in the noise guide (Noise split and
mapping check).

Benches
-------

``benches/loop.py`` serves two benches of ``signoff/numira.toml``. Both start with the fit.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - How it is made
   * - ``bw_min_mhz``, ``bw_max_mhz``, ``pm_min_deg``
     - The budget over every N and band (model bench)
   * - ``cold_lock_us``
     - Reset release to lock from vctrl = 0 V, worst of every N, through the control logic
   * - ``relock_us``
     - 20 µs of standby, then release to lock, worse of N = 12 and 24
   * - ``search_failures``
     - Search cases that end without lock, with cal_fail, with an assertion or with vctrl
       outside the control range
   * - ``jitter_ps``
     - The jitter estimate of ``model/noise.py``
   * - ``lock_error_ps``, ``spur_dbc``, ``power_mw``
     - The transistor loop at N = 24 (loop bench)
   * - ``step_mismatch_pct``
     - Largest difference of the model's and the transistors' phase-error trajectories, as a
       share of the first error (loop bench)

The search cases are these:

- N = 20 with the ring scaled so that the band whose count lies nearest 64 runs 0.5 %
  above the target at vmid.
- The cold run whose kept band is left with the least reach, searched at the corner and
  then held while the ring drifts over 20 µs to its speed at the opposite extreme of
  temperature and supply (−40 °C and 1.89 V from ss, 125 °C and 1.71 V from ff and tt).
  The drift is measured on bands 0, 4, 12 and 14 at 1.025 V and applied as a speed ratio
  to every band's curve. Note that tt is searched at 25 °C, which is not an extreme.
- The cold start from vctrl = 0 V at N = 14, which is the cold-lock run at that N.

The transistor loop closes the pump only after the bias has settled twice over (at least
300 ns). The ring starts 300 ns before that, while its filters are still bypassed, and runs
at the preset vctrl, so the phase step starts from a quiet loop. The model then runs from the
same band, vctrl, ring start and release times, with its reference edges moved until its
first phase error matches the transistors' within 1 ps. Both runs are judged from the first
reference edge after the pump closes.

Limits of the model
-------------------

- The ring's curves are extended linearly outside 0.80 to 1.25 V, between half the lowest
  and one and a half times the highest fitted frequency, and the pump tables are held at
  their ends outside 0.60 to 1.40 V. The model is therefore rough while vctrl is far outside
  the control range, for example in the first nanoseconds of a preset from 0 V.
- The PFD has no dead zone beyond its reset width, and the ring has no delay from vctrl to
  frequency. Both are checked on transistors by the pfdcp bench and the phase-step
  comparison.
- The drift case scales every curve by one ratio per band, so a change of Kvco/f with
  temperature is left out.
