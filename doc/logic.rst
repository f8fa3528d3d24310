Control logic
=============

The control logic (``rtl/``, top ``waimea_ctrl``) picks the VCO band, trims the pump current, closes the
loop and watches lock. It runs on clk, the reference divided by four (57.5 to 60 MHz). The feedback
divided by four (fb_clk, up to 70 MHz during the search) clocks only the feedback counter. Every count
and constant comes from ``rtl/waimea_pkg.sv``, which the model reads too.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 70

   * - Port
     - Dir
     - Width
     - Meaning
   * - clk
     - in
     - 1
     - reference divided by four
   * - fb_clk
     - in
     - 1
     - feedback divided by four
   * - rst_n
     - in
     - 1
     - asynchronous reset, released synchronously in each clock domain
   * - band
     - out
     - 4
     - VCO band
   * - icp
     - out
     - 5
     - pump DAC code
   * - cp_en
     - out
     - 1
     - pump enabled, loop closed
   * - preset
     - out
     - 2
     - 0 released, 1 low, 2 middle, 3 high
   * - lock
     - out
     - 1
     - lock indicator
   * - error
     - out
     - 1
     - calibration failed, no band reaches the reference
   * - reg_addr, reg_wdata, reg_write, reg_rdata
     - in, in, in, out
     - 3, 8, 1, 8
     - register port, synchronous to clk, read data registered

Every output is registered in the clk domain.

Feedback count
--------------

The feedback counter is a 12-bit Gray counter on fb_clk. It is cleared by rst_n alone and wraps freely.
The clk domain samples it through a two-flop synchroniser, converts it to binary, and every window takes
the difference of two samples, so no signal of the clk domain enters the fb_clk domain. Each count is
therefore the number of fb_clk edges within a span of exactly the window length in clk cycles, and is
within one of the window length times f(fb_clk) / f(clk). In lock the count equals the window length.

Sequence
--------

.. list-table::
   :header-rows: 1
   :widths: 16 58 26

   * - State
     - What happens
     - Cycles of clk
   * - STARTUP
     - preset middle, pump off
     - BIAS_CYCLES
   * - SEARCH
     - preset middle; binary search over four bits, each step settles and counts one window
     - SEARCH_FIRST_SETTLE + 4 (SEARCH_SETTLE + SEARCH_WINDOW)
   * - GAIN
     - count_low at preset low, then count_high at preset high
     - 2 (GAIN_SETTLE + GAIN_WINDOW)
   * - PLACE
     - keep the band, measure its neighbour once (GAIN again), or fail
     - 1
   * - TRIM
     - icp = (2K + d) div 2d with d = count_high - count_low, clamped to ICP_MIN to ICP_MAX
     - TRIM_CYCLES
   * - CLOSE
     - preset middle, pump off
     - CLOSE_CYCLES
   * - RUN
     - preset released, pump on, lock detector running
     - until restart
   * - FAILED
     - preset middle, pump off, error high
     - until restart

A search window counts SEARCH_WINDOW cycles, so the target count is SEARCH_WINDOW, and a count at or
above it is taken as a fast VCO. The search keeps a trial bit when that bit moves toward the target. The
default direction is that of this VCO, where band 0 is the highest frequency. Setting BAND_RISING in the
control register reverses it for a VCO whose frequency rises with the code.

The lock point of a band is p = (GAIN_WINDOW - count_low) / (count_high - count_low). The band brackets
the target when 0 <= p <= 1. The place step works on integer cross products and does the following:

- A band with p within PLACE_LOW_PERMILLE to PLACE_HIGH_PERMILLE is kept.
- Otherwise its neighbour toward the target is measured (the faster band for p above 0.5), and the band
  with p nearer 0.5 is kept. A band that does not bracket the target is never kept over one that does.
- The error rises when neither band brackets the target.
- In an end band the neighbour toward the target may not exist. The band is then kept when it brackets
  the target, and the error rises when it does not, because the target lies beyond the outer end of the
  range. The search never steps past band 0 or 15.

The search result decides which end band can take the inner neighbour. With the default direction a
search that ends in band 0 with the target near its inner edge tries band 1. With BAND_RISING set the
same holds for the slow end.

Lock detector
-------------

In RUN the counter is read over back-to-back windows of LOCK_WINDOW cycles that share their end samples,
so the running sum of (count - LOCK_WINDOW) is the phase walk in fb_clk cycles and a small frequency
offset walks it away. A window is good when the sum is within one count. Lock asserts after LOCK_WINDOWS
good windows. When the sum reaches LOCK_LOSS_SUM in either direction, lock clears and the sum and the
good-window count restart from zero, so lock returns once the loop has relocked. The sum and count also
clear when the loop closes.

A fall of lock restarts the whole sequence when RECAL_ON_LOSS is set. Otherwise the loop stays closed in
its band and code.

Registers
---------

Writes take effect on the rising edge of clk with reg_write high. Read data appear on reg_rdata one cycle
after reg_addr. The logic leaves reset on the second rising edge of clk after rst_n rises, and a write
before then is lost. Writes to STATUS, READBACK and address 7 do nothing, and address 7 reads 0.

.. list-table::
   :header-rows: 1
   :widths: 8 16 10 12 54

   * - Addr
     - Name
     - Access
     - Reset
     - Bits
   * - 0
     - CONTROL
     - rw
     - 0x00
     - [0] RESTART (a pulse, reads 0), [1] RECAL_ON_LOSS, [2] MANUAL, [3] BAND_RISING, [6:4] read-back
       item, [7] read-back upper byte
   * - 1
     - MANUAL_BAND
     - rw
     - 8
     - [3:0] band driven while MANUAL is set
   * - 2
     - MANUAL_CODE
     - rw
     - 20
     - [4:0] pump code driven while MANUAL is set
   * - 3
     - K_LOW
     - rw
     - 0x08
     - [7:0] of the trim constant K
   * - 4
     - K_HIGH
     - rw
     - 0x02
     - [1:0] are K[9:8]; K resets to K_DEFAULT (520)
   * - 5
     - STATUS
     - r
     - 0x88
     - [0] lock, [1] error, [2] cp_en, [3] busy (calibrating), [7:4] band output
   * - 6
     - READBACK
     - r
     - 0x00
     - byte of the item selected in CONTROL
   * - 7
     - (unused)
     - r
     - 0x00
     - reads 0

.. list-table:: Read-back items
   :header-rows: 1
   :widths: 10 90

   * - Item
     - Value (16 bits, upper byte with CONTROL[7] set)
   * - 0
     - last band-search count
   * - 1
     - count_low of the kept band
   * - 2
     - count_high of the kept band
   * - 3
     - last lock-window count
   * - 4
     - running lock sum, signed
   * - 5
     - trimmed pump code

MANUAL overrides band and icp at once. A restart with MANUAL set skips the search, gain and trim and goes
from STARTUP to CLOSE. A restart clears the error.

Bench
-----

``make logic`` (``python3 -m waimea.logic``) runs the cocotb cases on Icarus and the reset test. Each case
closes the loop around the sampled model (``waimea.model.SampledLoop``): the logic's band, icp, preset
and cp_en drive the model one reference period at a time, clk is the model's reference divided by four
and fb_clk its feedback divided by four. The plant data are read from ``--plant`` (by default
``tests/cases``, failing with the missing file named) or, with ``--provisional``, written from the plan's
figures into the work folder. The asynchronous cases use free-running clocks instead. Every case is
bounded in clk cycles, and the seeds are fixed. The bench prints ``failures`` and ``reset_unknowns``,
lists each case and prints the CPU of each case's simulator process as ``cpu_<case>_s``.

The model's filter has no rails, so the bench clips the filter nodes to 0 to vdd after every reference
period, which the pump's output range would do. This workaround sits in the bench and not in the model.

The reset test (``tb/reset_test.sv``) holds rst_n low for eight cycles with both clocks running, then
sweeps the register address for 400 cycles, and counts the output bits that were ever unknown.

Results
-------

Every case below passed in one run of ``signoff sim signoff/waimea.toml logic`` (which runs
``python3 -m waimea.logic --jobs 2``) on the RTL as committed. The plant data are
``tests/cases/plant_{tt,ss,ff}.json``, which the model's bench wrote from the schematic blocks at each
corner, and the loop is the sampled model. The reset test printed ``reset_unknowns = 0``. The run took
16.3 minutes of CPU and 9.6 minutes of wall time (``doc/notes/logic_bench_runtime.rst``).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - What it checks, and what the run gave
   * - lock_{tt,ss,ff}_{230,235,240}
     - calibration from reset to lock, no error, lock point of the kept band within 0.15 to 0.85, code by
       the rounding rule from the counts read back, count difference within 2.5 of the plant's, lock held
       for six windows. Three of the nine needed one band move. Lock points 0.24 to 0.70, codes 19 to 22
       against 19.4 to 21.7 from the plant.
   * - no_band_reaches
     - reference 3 % above the top band: error, lock and cp_en low, preset middle, and a restart clears the
       error
   * - end_{fast,slow}_beyond, and _rising
     - reference 1 % beyond the outer end of an end band, in both code directions: error
   * - end_{fast,slow}_kept, and _rising
     - lock point 0.9 of the fastest band or 0.1 of the slowest: that band is kept without error
   * - end_inner_neighbour, and _rising
     - the search ends in band 0 and band 0 misses the place window, at the corner with the widest span of
       such references (ss in both directions): band 1 is measured and kept (lock points 0.74 and 0.36)
   * - midband_count_above, midband_count_below
     - reference one search count either side of the middle of band 8: bands 8 and 7 are kept at lock
       points 0.30 and 0.22
   * - trim_weakest_gain, trim_strongest_gain
     - weakest and strongest gain that a 230 to 240 MHz reference uses at any corner, default K: code within
       12 to 31 and within one of K over the plant's count difference (19 against 18.67 at ff band 5;
       at ss band 9 the code is 20 against 21.02, a listed miss in ``tb/misses``, note "Trim code more
       than one from K over the gain")
   * - manual_band_and_code
     - manual band and code reach the outputs, the loop locks, and no search runs
   * - slip_relock
     - 12 cycles slipped with recalibration off: lock falls and returns in the same band and code
   * - slip_recalibrates
     - the same slip with RECAL_ON_LOSS set: the sequence reruns and locks in the same band
   * - stuck_at_rail
     - manual band six steps away drives vctrl to a rail: lock clears within eight windows and stays low
       for 24
   * - restart_relocks
     - a restart from lock opens the loop at once, recalibrates and locks
   * - registers
     - reset values, writable bits, writes to STATUS and address 7 change nothing, address 7 reads 0
   * - asynchronous_plus, asynchronous_minus, asynchronous_fast
     - fb_clk at 1.002 and 0.998 times clk and at 67.5 MHz against 57.5 MHz: every search, gain and lock
       window within one count (worst 0.87)
   * - same_frequency_random_phase
     - fb_clk equal to clk at four phases from a fixed seed: every window exact, and lock asserts

With ``tests/faults/band_search_direction.patch`` applied to a copy, ``python3 -m waimea.logic --jobs 2``
printed ``failures = 18`` and ``reset_unknowns = 0``. Every lock case, both trim cases, both midband cases,
the slow-end kept cases in both directions, the rising inner-neighbour case, restart_relocks and
slip_recalibrates failed, because the search ends in the fastest band and one band move cannot reach the
target. The cases that expect the error, the fast-end kept cases, the manual cases and the asynchronous
cases still passed.
