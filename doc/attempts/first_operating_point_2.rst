.. ===========================================================================
.. first_operating_point_2.rst   Second attempt on the NaN at the first
..                               operating point
.. ===========================================================================

First operating point, attempt 2
================================

The start of the operating point changed, with the circuit as it is. These
runs are scratch copies of the bias bench's deck at tt, made before this
note and recorded in the whole-switch notes, section 5.

- noopiter, source stepping alone, KLU, and nodesets on the gate lines each
  left the message at some corner or state.
- True gmin stepping started at 1e-6, 1e-4 and 1e-2 S (noopiter with
  gminsteps of 6, 8 and 10) still printed it, failed, and fell back to
  source stepping.
- Nodesets on all 159 named nodes of the macro, at their values from the
  operating point itself, still printed it, and two of the four states
  still started gmin stepping.
- ngspice's transient operating point (noopiter gminsteps=0 srcsteps=0)
  removed it and gave the same bias figures to five digits. Its result is
  the end of a 10 us transient from zero, not a DC solution, so a node with
  a longer time constant would be read unsettled, and it was not adopted.

Result: no start of the DC iteration that returns a DC solution removed the
message.
