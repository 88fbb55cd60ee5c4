.. ===========================================================================
.. first_operating_point_1.rst   First attempt on the NaN at the first
..                               operating point
.. ===========================================================================

First operating point, attempt 1
================================

The reference of the bias bench clamped, and the blocks of the switch
replaced one at a time by ideal sources. These runs are scratch copies of
the bias bench's deck at tt, made before this note and recorded in the
whole-switch notes, section 5, where their table is.

- The 50 uA reference clamped to its own supply with an ideal diode keeps
  IREF at 3.2 V in the first solve instead of 5.03e7 V. The second solve
  diverges in the same way, and the message stays.
- ctrl_driver alone with ideal gate lines prints the message, and so do the
  core with bias_gen and base_bias behind an ideal driver, and the core with
  bias_gen behind an ideal driver and VB.
- The core with base_bias behind an ideal driver and ideal gate lines
  converges without it, and so do bias_gen with base_bias and no core.

Result: the message is not tied to one block, and the bench's reference is
not its cause. The whole switch printed it in each of the four states of the
bias bench.
