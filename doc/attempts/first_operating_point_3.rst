.. ===========================================================================
.. first_operating_point_3.rst   Third attempt on the NaN at the first
..                               operating point
.. ===========================================================================

First operating point, attempt 3
================================

The CMOS nodes that drive devices in the HBTs' current paths given a
defined level. The decks are scratch copies of the bias bench's deck, with
the cells of its run (core extracted, the other cells on the schematic), one
operating point each; the count is of the runs that printed "The
temperature limiting function received NaN" and of those that started gmin
stepping. The trace and the reasoning are in the whole-switch notes,
section 5.

ctrl_driver alone at tt, VCC, NB_EF and NB_LS from sources, CTRL, ECO and PD
at 0 V:

==========================================================  =======  =====
Change                                                      Message  Gmin
==========================================================  =======  =====
None                                                        yes      yes
PDB from a source, its inverter (MPPB, MNPB) left out       no       no
PDB pulled to VCC through 100 ohm, 1k, 10k or 1 Mohm        yes      yes
pd_i from a source                                          yes      yes
pd_i from a source, PDB pulled up through 1k, 100k or 1M    no       no
==========================================================  =======  =====

The whole switch, the gates of the five PDB switches of ctrl_driver, M5,
M7 and M17 to M19 of bias_gen, M3 and M4 of base_bias and every EN_TAIL and
EN_FULL gate of steer_quad moved to sources at their operating levels, in
the four states of the bias bench (CTRL and ECO low or high):

=========  ==================  ==================
Corner     Bench as committed  Logic gates held
=========  ==================  ==================
tt         4 of 4              3 of 4
slow_cold  4 of 4              4 of 4
fast_hot   4 of 4              4 of 4
=========  ==================  ==================

Result: best 3 of 4 states at tt, with every logic-driven gate held by an
ideal source, which no device can do. In the driver alone a pull-up on
PDB, with pd_i held by a source, gave a clean start. A resistor on each
logic node in its place was not run: it would draw 2.5 uA a node at 1 Mohm
in the other state, and holding the gates exactly still leaves the message
in eleven of twelve states. The bias figures of the held decks agree with the
bench as committed to seven digits or better.
