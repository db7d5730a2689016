* Twin of the paper bench's full-swing check (tests/test_80_schematic_sim.py; not a design):
* a behavioural stand-in with ls_up_x1's ports; X follows A (switching at half of VDD) with
* its high level at 94 % of VDDH, its low level at VSS.
* The check (high >= 95 % of VDDH, flow.spice.run.FULL_SWING_*) must fail it.
* X is driven through 1 kohm, so the ideal source's step reaches the bench's load as an RC edge.
.SUBCKT ls_up_x1 A X VDD VDDH VSS
BX xdrive VSS V = V(A,VSS) > 0.5*V(VDD,VSS) ? 0.94*V(VDDH,VSS) : 0
RX xdrive X 1k
.ENDS
