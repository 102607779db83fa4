* ==========================================================================
* crux_opamp.spice : three-stage nested-Miller opamp, chopped after stage 1
* ==========================================================================

.subckt crux_opamp s1 dp1 dn1 outp outn p1 p1b p2 p2b rst rstb rrst rrstb rs rsb en enb ibo vcm VDD VSS

* stage 1, cascoded, behind the pair of the drawn front end (ibo is the
* gate of the PMOS mirror diode in ota_stage1)
xs1    s1 dp1 dn1 d1p d1n cm1 ibo nb ibr en enb VDD VSS ota_stage1

* demodulator, d1p to m1p while p1 is high
xchout d1p d1n m1p m1n p1 p1b p2 p2b VSS VDD vcm VDD VSS chop_lv

* stages 2 and 3
xs2    m1p m1n lp ln cm1 cmo vcm ibo nb en enb VDD VSS ota_stage2
xout   m1p m1n lp ln outp outn rst rstb nb en enb VDD VSS ota_out
xcmfb  outp outn vcm cmo nb en VDD VSS ota_cmfb

* ripple-reduction loop
* d1p and d1n are the cascoded stage-1 outputs, held at vcm by the first-stage
* CMFB, and ibr sinks 1 uA. A current sourced into d1p makes outp - outn ramp
* down while p1 is high. The rrl sources its correction at ip to raise
* outp - outn in phase 1, so ip goes to d1n.
xrrl   outp outn d1n d1p p1 p1b p2 p2b rrst rrstb rs rsb ibr VDD VSS rrl

.ends crux_opamp

* --------------------------------------------------------------------------
* Loop-break nets
* --------------------------------------------------------------------------
* differential loop     outp, outn
* output CM loop        cmo   (ota_cmfb output, PMOS gate level)
* first-stage CM loop   cm1   (ota_stage2 output, PMOS gate level)
