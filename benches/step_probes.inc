* Step-control probes of the whole-macro benches
*
* These elements are part of the bench, not of the macro: each one reads node
* voltages of the DUT through a behavioural current source and loads no node of
* it. Each feeds a 1 ohm resistor in parallel with a 10 pF capacitor, so the
* capacitor's charge is q = 10 pF * 0.01 * ln(1 + d^2/eps^2), where d is the
* distance of a node of the DUT from the point where a chain of gain stages
* switches. The truncation-error control of ngspice reads that charge like
* any other, so the time step shrinks in proportion to d as d goes to zero
* and grows again once the crossing is past: each approach takes a few dozen
* steps, and the step that reaches a crossing is short.
*
* Why: the kit's MOS models run through OSDI without limiting of terminal
* voltages, so a Newton solve that must take a detector, the logic after it
* and a latch through their switching in one long step can diverge to NaN,
* and ngspice restarts every retry from that NaN (doc/notes/conv-newton-nan.md).
* Without these probes the whole macro stopped after 3 to 9 cycles at tt.
*
* The probes of a delay cell are weighted by its input, so they act on the
* slow discharge of its ramp and not on the fast precharge.
* The probes of an integrator are weighted by its transfer signal T (in volts),
* so they act only while it transfers: an idle X rests close to H, where a
* probe is most sensitive, and would otherwise turn every small disturbance
* into steps of a few picoseconds.
*
* d for each probe:
*   int1, int2: X - H, the integrator's summing node against its held
*               reference, eps = 0.2 mV (the detector's input)
*   int1, int2: T3 against half the supply, eps = 50 mV (the input of the
*               detector's output gate, whose own edge is as slow as T3's)
*   dly (3):    the ramp against 0.45 V, eps = 0.1 V (the ramp crossing the
*               threshold stage of each delay cell)
.param probe_k = 0.01
.param probe_c = 10p

bp_x1 0 p_x1 i = {probe_k}*v(xdut.xmod.t1)*ln(1 + (v(xdut.xmod.xint1.x) - v(xdut.xmod.xint1.h))^2/4e-8)
rp_x1 p_x1 0 1
cp_x1 p_x1 0 {probe_c}
bp_x2 0 p_x2 i = {probe_k}*v(xdut.xmod.t2)*ln(1 + (v(xdut.xmod.xint2.x) - v(xdut.xmod.xint2.h))^2/4e-8)
rp_x2 p_x2 0 1
cp_x2 p_x2 0 {probe_c}

bp_t1 0 p_t1 i = {probe_k}*v(xdut.xmod.t1)*ln(1 + (v(xdut.xmod.xint1.t3) - v(vdda)/2)^2/2.5e-3)
rp_t1 p_t1 0 1
cp_t1 p_t1 0 {probe_c}
bp_t2 0 p_t2 i = {probe_k}*v(xdut.xmod.t2)*ln(1 + (v(xdut.xmod.xint2.t3) - v(vdda)/2)^2/2.5e-3)
rp_t2 p_t2 0 1
cp_t2 p_t2 0 {probe_c}

bp_d0 0 p_d0 i = {probe_k}*v(xdut.xmod.xseq.busy)*ln(1 + (v(xdut.xmod.xseq.xpdelay.ramp) - 0.45)^2/0.01)
rp_d0 p_d0 0 1
cp_d0 p_d0 0 {probe_c}
bp_d1 0 p_d1 i = {probe_k}*v(xdut.xmod.xseq.coarse_done)*ln(1 + (v(xdut.xmod.xseq.xrdelay1.ramp) - 0.45)^2/0.01)
rp_d1 p_d1 0 1
cp_d1 p_d1 0 {probe_c}
bp_d2 0 p_d2 i = {probe_k}*v(xdut.xmod.xseq.recover_half)*ln(1 + (v(xdut.xmod.xseq.xrdelay2.ramp) - 0.45)^2/0.01)
rp_d2 p_d2 0 1
cp_d2 p_d2 0 {probe_c}
