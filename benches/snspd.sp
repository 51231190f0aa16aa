* ------------------------------------------------------------------
* snspd.sp  nanowire detector bench model with pad and bond wire
* ------------------------------------------------------------------
*
* Dynamic hotspot model after Berggren et al. as reproduced in chapter 3
* and appendix B of "Cryo-CMOS Readout of SNSPDs for Diamond-based Quantum
* Computers", with the thermal parameters of its table B.1. The wire sits
* at cryogenic temperature whatever .temp the CMOS corner sets, so the
* model holds only behavioural sources and ideal L and C, none of which
* scales with TEMP.
*
* A bench photon is a 1 uA, 100 ps current into port photon. With the
* gain of 10 it nucleates a hotspot whenever the wire carries more than
* 8.5 uA.

.subckt snspd det photon vss

* ------------------------------------------------------------------
* wire and material constants
* ------------------------------------------------------------------
.param isw    = 18.5u       $ switching current
.param lk     = 400n        $ kinetic inductance
.param psi    = 32.2118     $ Stekly parameter, table B.1
.param chs    = 4.7336e-13  $ w/(2 R_sh v0), table B.1
.param rmax   = 7.6087e5    $ whole wire normal
.param gain   = 10          $ photon weight
.param vhold  = 4.6098e-6   $ I_ss times 1 ohm, least hotspot voltage
.param ireg   = 50n         $ trigger smoothing
.param treset = 10p         $ hotspot clear time once off
.param cstate = 1p

* ------------------------------------------------------------------
* pad, bond wire and detector side
* ------------------------------------------------------------------
Cpad    det   vss   150f
Lbond   det   wire  2n
Cwire   wire  vss   50f

* ------------------------------------------------------------------
* nanowire
* ------------------------------------------------------------------
Lkin    wire  hs    {lk}
Vwire   hs    hsx   0

* Hotspot as a current-controlled voltage, V = R_hs i, with R_hs taken
* from the state node and limited by the whole-wire resistance. The state
* is clamped at 100 MOhm first, because the trial points of an
* operating-point search can drive it far enough to overflow.
Brs     rs    vss   V = min(max(v(rhs), 0), 1e8)
Bhs     hsx   vss   V = v(rs)*rmax/(v(rs) + rmax) * v(iw)

* photon input
Vphoton photon vss  0

* ------------------------------------------------------------------
* hotspot state, v(rhs) in ohms
* ------------------------------------------------------------------
* Growth law of the normal domain (thesis eq. 3.2)
*   dR/dt = f(i)/chs,  f = (psi (i/isw)^2 - 2) / sqrt(psi (i/isw)^2 - 1)
* with the thesis's floor of 0.005 under the root. The hotspot lives
* while the wire carries more than isw - gain*iphoton or while its own
* voltage exceeds vhold. Both tests are tanh steps rather than the
* thesis's hard switches so that gear keeps its step, and a dead
* hotspot is cleared to zero in treset.
Cstate  rhs   vss   {cstate}
* A leak keeps the state node defined in an operating point. Its current
* is some twelve orders below the growth term.
Rstate  rhs   vss   1e12
Bgrow   vss   rhs   I = {cstate}*(
+   v(on)*(psi*(v(iw)/isw)*(v(iw)/isw) - 2)
+        /sqrt(max(psi*(v(iw)/isw)*(v(iw)/isw) - 1, 0) + 0.005)/chs
+   - (1 - v(on))*v(rhs)/treset )

* wire current in amperes, clamped at 1 mA for the same reason
Biw     iw    vss   V = max(min(i(Vwire), 1m), -1m)

* alive flag, smooth OR of trigger and hold
* The hold keeps only a hotspot that the trigger has made: it is gated by
* a memory of the flag with a 1 ps lag. As a bare OR of trigger and hold,
* the flag had a second root in every implicit step (a hotspot of some
* hundred ohms grown within the step holds itself), and Newton found it
* at a fast logic edge with the wire well under isw.
.param tmemory = 1p         $ lag of the flag memory
Btrig   trig  vss   V = 0.5*(1 + tanh((abs(i(Vwire)) - isw + gain*i(Vphoton))/ireg))
Bhold   hold  vss   V = 0.5*(1 + tanh((abs(v(hsx)) - vhold)/(0.125*vhold)))
Bon     on    vss   V = v(trig) + (1 - v(trig))*v(hold)*v(memory)
Cmemory memory vss  {cstate}
Rmemory memory vss  1e12
Bmemory vss   memory I = {cstate}*(v(on) - v(memory))/tmemory

.ends snspd
