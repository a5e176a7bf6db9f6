* ==============================================================================
* vcodiv_phase.sp        phase-domain oscillator and feedback divider
* ==============================================================================
* Bench model for the settling run only. The oscillator frequency is the
* quadratic fitted to the oscillator bench at the corner, and only the divided
* edge is produced, so a 5 us run needs no 4 GHz waveform.

.subckt vcodiv_phase vctrl fb vdd vss
+ fnom  = 4e9
+ f0    = 4e9
+ v0    = 0.6
+ kv    = 300e6
+ k2    = 0
+ cvar  = 0.4p
+ delay = 0.5n
+ ndiv  = 32
+ vlow  = 0.2
+ vhigh = 1.0

* ------------------------------------------------------------------------------
* Varactor load on vctrl
* ------------------------------------------------------------------------------
cvar  vctrl  vss  {cvar}

* ------------------------------------------------------------------------------
* Excess phase, one volt per oscillator cycle
* ------------------------------------------------------------------------------
* The deck sets the starting phase with .ic on node phase. The integrator is
* off at the operating point, where time is zero, so that it has one.
* The fit is held flat outside [vlow, vhigh] so that a railed vctrl cannot
* extrapolate the quadratic.
bfreq  vss  phase  i = 1e-9 * u(time) * (f0 + kv*(min(max(v(vctrl), vlow), vhigh) - v0)
+                      + k2*pwr(min(max(v(vctrl), vlow), vhigh) - v0, 2) - fnom)
cphase phase  vss  1e-9
rleak  phase  vss  1e15

* ------------------------------------------------------------------------------
* Divided edge after the divider delay, through the benches' clock driver
* ------------------------------------------------------------------------------
xedge  phase  fb  vdd  vss  divided_edge  fnom={fnom} ndiv={ndiv} delay={delay}

.ends vcodiv_phase


* ==============================================================================
* divided_edge: the divided edge of an oscillator at excess phase v(phase)
* ==============================================================================
* Used by vcodiv_phase for fb, and by the settling run for ref with its phase
* node on ground, so that the two paths differ only in phase. The edge is a
* smooth function of time and sets no breakpoints.

.subckt divided_edge phase out vdd vss
+ fnom  = 4e9
+ ndiv  = 32
+ delay = 0.5n

bedge  raw  vss  v = 0.5*v(vdd) * (1 + tanh(4*sin(2*pi*(fnom/ndiv*(time - delay)
+                      + v(phase)/ndiv))))

* The RC lets the time-step control see the edge, which a source alone hides.
redge  raw  slow  1k
cedge  slow vss   20f

* Output stage: the benches' clock driver (div8's output stage with its route
* and the controller input, defined with the bench parts)
xout   slow out  vdd  vss  clock_driver

.ends divided_edge
