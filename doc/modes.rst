Modes
=====

``ks_ctrl`` has one path from a restart to lock, and the PHY steers it with ``rst_n``, ``standby`` and the MODE register. Every restart (the release of reset, a standby exit or a preset write) is decided in the hold state on its first edge without standby, and it runs full acquisition, a re-search around the last code or a preset load. The state is read in STATUS[6:4] at address 0x7. The addresses, values and bits below are those of rtl/ks_ctrl.sv, and the STATUS values were read from the controller mirror, which the logic tests hold to the RTL edge by edge, in a lock at 3.2 GHz on the tt table.

Entry and exit
--------------

.. list-table::
   :header-rows: 1
   :widths: 14 12 37 37

   * - Mode
     - STATUS[6:4]
     - Entered
     - Left
   * - Reset
     - 0 hold
     - ``rst_n`` low, at once and without a clock.
     - ``rst_n`` high, through two flops on ``ck_div`` and the two of ``standby``. The restart on the fifth rising edge runs acquisition, or a preset load where MODE[0] resets to 1.
   * - Acquisition
     - 1 ramp, 2 search, 3 calibration search, 4 load
     - A restart with MODE[1:0] = 00 where ``calibrated`` is clear, the loop was not tracking when standby came, U is 16 or less, or the re-search ended at a limit. A restart with MODE[1:0] = 10.
     - Tracking, after the load (up to 15 cycles), or at once on ``cal_fail``. Standby.
   * - Tracking
     - 5 track
     - The end of the load, of the re-search, of a preset load or of a refinement.
     - Refinement, once after a lock. Standby or a preset write. ``lock_lost`` does not leave it.
   * - Refinement
     - 7 refinement
     - The first window after ``locked`` rises, where ``calibrated`` is set and U is not yet refined.
     - Tracking, after 11,779 ``ck_div`` cycles (13,461 at C = 15). Standby cuts it short, restores the lock code, and it runs again after the next lock.
   * - Standby
     - 0 hold
     - ``standby`` high, taken on the third rising edge of ``ck_div``.
     - ``standby`` low. The restart is decided on the third rising edge.
   * - Relock
     - 6 re-search
     - A restart with MODE[1:0] = 00 where ``calibrated`` is set, the loop was tracking when standby came and U is above 16.
     - Tracking, after five decisions (ten ``ck_div`` cycles) over L − 32 to L + 30. Acquisition where the search ends at either limit.
   * - Rate change
     - 0, then 1 to 5
     - MODE written with 0x0002, then standby. The write alone moves nothing.
     - The standby exit at the new rate, which runs acquisition and clears MODE[1].
   * - Preset
     - 4 load, then 5
     - MODE written with MODE[0] set, at once, or at the exit where standby is in effect. Every later restart while MODE[0] is set.
     - Tracking from PRESET_L with U = PRESET_U, after the split of L into (C, x).

Status
------

.. list-table::
   :header-rows: 1

   * - Mode
     - ``locked``
     - ``cal_fail``
     - ``lock_lost``
     - ``calibrated``
     - ``latch_open``
     - ``slave_hold``
     - STATUS read
   * - Reset
     - 0
     - 0
     - 0
     - 0
     - 1
     - 0
     - 0x0880, then 0x0800 once ``standby`` is synchronised low
   * - Acquisition
     - 0
     - 0
     - 0
     - 0, set in the load
     - 1
     - 0
     - 0x0810, 0x0820, 0x0830, then 0x0840 and 0x0848
   * - Tracking, before lock
     - 0
     - as left by calibration
     - 0
     - 1
     - 1 on the first edge, then 0
     - 0
     - 0x0858, then 0x0058
   * - Tracking, locked
     - 1
     - as left by calibration
     - 0
     - 1
     - 0
     - 0
     - 0x0059, and 0x0259 once U is refined
   * - Refinement
     - 1
     - as left by calibration
     - 0
     - 1
     - 0
     - 1
     - 0x0179, and 0x0379 in its last two cycles
   * - Tracking after ``lock_lost``
     - 0
     - as left by calibration
     - 1
     - 1
     - 0
     - 0
     - bit 2 set, bit 0 clear
   * - Standby
     - 0
     - kept
     - kept
     - kept
     - 1
     - 0
     - 0x0A88 after a refined lock, with STATUS[7] at 1
   * - Relock
     - 0
     - kept
     - 0
     - 1
     - 1
     - 0
     - 0x0A68
   * - Preset
     - 0, then 1 after four windows
     - 0
     - 0
     - 0
     - 1, then 0 in tracking
     - 0
     - 0x0840, 0x0850, 0x0050, then 0x0051

``latch_open`` makes the slave code latch transparent, so the slave follows the master's code in reset, acquisition, standby and relock. In tracking the latch takes the code once per ``ck_div`` cycle, and ``slave_hold`` keeps it shut on the lock code while refinement moves the master. ``cal_fail`` and ``calibrated`` are cleared when acquisition starts and by a preset load, and ``lock_lost`` at every restart.

Register writes
---------------

The register port runs on ``ck_div`` and accepts writes from the third rising edge after ``rst_n`` rises. After reset MODE reads 0x0000, PRESET_L 0x0000 and PRESET_U 0x0030 (48), unless the parameters of ``ks_ctrl`` give other reset values.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Action
     - Writes and reads
     - Effect
   * - Lock from reset
     - None.
     - Acquisition on the release of ``rst_n``.
   * - Relock after standby
     - None.
     - Re-search at the standby exit.
   * - Full acquisition at the next exit
     - MODE (0x0) ← 0x0002, then ``standby`` high and low.
     - Acquisition at the exit, after which MODE reads 0x0000. The PHY's recovery from ``cal_fail``, ``lock_lost`` or a relock time-out (Start-up).
   * - Rate change
     - MODE (0x0) ← 0x0002 before or during standby, and the new rate in standby.
     - As above, at the new rate. A MODE write on the edge of the restart decision is kept for the following restart.
   * - Store the lock code
     - Read COARSE (0x4), X (0x5) and U (0x6).
     - L = C·U + x.
   * - Track from a stored code
     - PRESET_L (0x1) ← L, PRESET_U (0x2) ← U, then MODE (0x0) ← 0x0001.
     - Preset load at once, or at the exit in standby, then tracking. A written U of 0 is taken as 48. MODE[0] stays set, so every later restart loads the preset again.
   * - Leave preset mode
     - MODE (0x0) ← 0x0000.
     - The loop keeps tracking. The preset load cleared ``calibrated``, so the next exit runs acquisition.
   * - Read the state
     - STATUS (0x7), and C1 (0x8), X1 (0x9), X2 (0xA) for the last calibration or refinement.
     - Bits as in Datasheet, Registers.

A MODE write sets both bits, so 0x0002 also clears MODE[0] and 0x0001 clears MODE[1]. The time from each restart to ``locked`` and the time-outs that the PHY should use are in Start-up.
