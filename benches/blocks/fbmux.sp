* ==============================================================================
* fbmux.sp               fbmux testbench, path delays, skew and isolation
* ==============================================================================

.include ../../circuits/fbmux.sp

.param tper   = 8n
.param edge   = 40p
.param fbi_lo = 0     fbi_hi = 1
.param fbf_lo = 0     fbf_hi = 0
.param ref_lo = 0     ref_hi = 1
.param fen    = 0     drst   = 0

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* The block has its own source so that its current is measured alone.
vsup   vdd     0  {vdd}
vmux   vdd_mux 0  {vdd}

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* Each clock passes a copy of div8's output stage with its 50 um of route, so
* fbi, fbf and ref arrive with the same edges. A clock is held low or high by
* giving both levels of its pulse the same value.
.subckt driver in out vdd vss
rs   in  gate 1k
xp1  mid gate vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xn1  mid gate vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2  out mid  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xn2  out mid  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
cw   out vss  5f
.ends driver

vfbi   fbis  0  pulse({fbi_lo*vdd} {fbi_hi*vdd} 2n {edge} {edge} {tper/2-edge} {tper})
vfbf   fbfs  0  pulse({fbf_lo*vdd} {fbf_hi*vdd} 2n {edge} {edge} {tper/2-edge} {tper})
vref   refs  0  pulse({ref_lo*vdd} {ref_hi*vdd} 2n {edge} {edge} {tper/2-edge} {tper})
xdfbi  fbis  fbi  vdd 0 driver
xdfbf  fbfs  fbf  vdd 0 driver
xdref  refs  ref  vdd 0 driver

* controller outputs through 1 kOhm
vfen   fensrc  0  {fen*vdd}
rfen   fensrc  frac_en 1k
vdrst  drstsrc 0  {drst*vdd}
rdrst  drstsrc div_rst 1k

* ------------------------------------------------------------------------------
* Block and loads
* ------------------------------------------------------------------------------

xmux   fbi fbf ref frac_en div_rst fb refd rsti rstf vdd_mux 0 fbmux

* pfd inputs: the first inverter of its input buffer and its 3 fF of route
xlfp   lfb   fb    vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xlfn   lfb   fb    0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1
cwfb   fb    0     3f
xlrp   lref  refd  vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xlrn   lref  refd  0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1
cwref  refd  0     3f

* the controller's fb input
clfb   fb    0     5f

* div8's four rst gates and mmd's restart, estimated
clrsti rsti  0     10f
clrstf rstf  0     10f

.options method=trap

.control
set num_threads=1
let nfail = 0

* ------------------------------------------------------------------------------
* Restart logic at each setting of frac_en and div_rst
* ------------------------------------------------------------------------------

alterparam fbi_hi = 0
alterparam ref_hi = 0
let bad = 0
foreach setting 00 01 10 11
  if $setting = 00
    alterparam fen = 0
    alterparam drst = 0
    let want_i = 0
    let want_f = 1
  end
  if $setting = 01
    alterparam fen = 0
    alterparam drst = 1
    let want_i = 1
    let want_f = 1
  end
  if $setting = 10
    alterparam fen = 1
    alterparam drst = 0
    let want_i = 1
    let want_f = 0
  end
  if $setting = 11
    alterparam fen = 1
    alterparam drst = 1
    let want_i = 1
    let want_f = 1
  end
  reset
  op
  let vh = v(vdd)/2
  let got_i = v(rsti) gt vh
  let got_f = v(rstf) gt vh
  let vi = v(rsti)
  let vf = v(rstf)
  echo "fbmux_rsti_v_{$setting} = $&vi"
  echo "fbmux_rstf_v_{$setting} = $&vf"
  if got_i ne want_i
    let bad = bad + 1
  end
  if got_f ne want_f
    let bad = bad + 1
  end
end
echo "fbmux_restart_logic_errors = $&bad"

* ------------------------------------------------------------------------------
* Path delays
* ------------------------------------------------------------------------------

* Integer mode (frac 0): fbi and ref from the same source edge, fbf low.
* Fractional mode (frac 1): fbf and ref, fbi low. The second cycle is measured.
foreach frac 0 1
  alterparam drst = 0
  alterparam ref_hi = 1
  alterparam fen = $frac
  if $frac = 0
    alterparam fbi_hi = 1
    alterparam fbf_hi = 0
  else
    alterparam fbi_hi = 0
    alterparam fbf_hi = 1
  end
  reset
  tran 1p 26n 0 1p
  let vh = mean(v(vdd))/2
  let in_r = -1
  let in_f = -1
  let ref_r = -1
  let ref_f = -1
  if $frac = 0
    meas tran in_r trig v(fbi) val=$&vh rise=2 targ v(fb) val=$&vh rise=2
    meas tran in_f trig v(fbi) val=$&vh fall=2 targ v(fb) val=$&vh fall=2
  else
    meas tran in_r trig v(fbf) val=$&vh rise=2 targ v(fb) val=$&vh rise=2
    meas tran in_f trig v(fbf) val=$&vh fall=2 targ v(fb) val=$&vh fall=2
  end
  meas tran ref_r trig v(ref) val=$&vh rise=2 targ v(refd) val=$&vh rise=2
  meas tran ref_f trig v(ref) val=$&vh fall=2 targ v(refd) val=$&vh fall=2
  if in_r > 0 and in_f > 0 and ref_r > 0 and ref_f > 0
    let d_in_r = in_r*1e12
    let d_in_f = in_f*1e12
    let d_ref_r = ref_r*1e12
    let d_ref_f = ref_f*1e12
    let skew_r = d_ref_r - d_in_r
    let skew_f = d_ref_f - d_in_f
    if $frac = 0
      echo "fbmux_delay_fbi_rise_ps = $&d_in_r"
      echo "fbmux_delay_fbi_fall_ps = $&d_in_f"
      echo "fbmux_delay_ref_rise_ps = $&d_ref_r"
      echo "fbmux_delay_ref_fall_ps = $&d_ref_f"
      echo "fbmux_skew_ref_fbi_rise_ps = $&skew_r"
      echo "fbmux_skew_ref_fbi_fall_ps = $&skew_f"
      let i_mux = 1e99
      meas tran i_mux avg i(vmux) from=10e-9 to=18e-9
      if i_mux < 1e90
        let i_ua = -i_mux*1e6
        echo "fbmux_idd_ua = $&i_ua"
      else
        let nfail = nfail + 1
      end
    else
      echo "fbmux_delay_fbf_rise_ps = $&d_in_r"
      echo "fbmux_delay_fbf_fall_ps = $&d_in_f"
      echo "fbmux_delay_ref_rise_frac_ps = $&d_ref_r"
      echo "fbmux_delay_ref_fall_frac_ps = $&d_ref_f"
    end
  else
    let nfail = nfail + 1
  end
end

* ------------------------------------------------------------------------------
* Deselected input toggling
* ------------------------------------------------------------------------------

* The deselected input runs while the selected one is held low, then high.
* The glitch is the largest move of fb from its held level, in mV, and fb
* must not cross mid-supply at all.
foreach frac 0 1
  foreach held 0 1
    alterparam ref_hi = 1
    alterparam drst = 0
    alterparam fen = $frac
    if $frac = 0
      alterparam fbi_lo = $held
      alterparam fbi_hi = $held
      alterparam fbf_lo = 0
      alterparam fbf_hi = 1
    else
      alterparam fbf_lo = $held
      alterparam fbf_hi = $held
      alterparam fbi_lo = 0
      alterparam fbi_hi = 1
    end
    reset
    tran 2p 26n 0 2p
    let vdd_run = mean(v(vdd))
    let vh = vdd_run/2
    let fb_max = 1e99
    let fb_min = 1e99
    let toggles = -1
    meas tran fb_max max v(fb) from=4e-9 to=26e-9
    meas tran fb_min min v(fb) from=4e-9 to=26e-9
    if $frac = 0
      meas tran toggles when v(fbf)=$&vh cross=4 from=4e-9
    else
      meas tran toggles when v(fbi)=$&vh cross=4 from=4e-9
    end
    if fb_max < 1e90 and fb_min < 1e90 and toggles > 0
      if $held = 0
        let glitch = fb_max*1e3
      else
        let glitch = (vdd_run - fb_min)*1e3
      end
      let crossed = glitch gt vh*1e3
      echo "fbmux_glitch_frac{$frac}_held{$held}_mv = $&glitch"
      echo "fbmux_fb_crossed_frac{$frac}_held{$held} = $&crossed"
    else
      let nfail = nfail + 1
    end
  end
  alterparam fbi_lo = 0
  alterparam fbf_lo = 0
end

echo "fbmux_bench_meas_failures = $&nfail"
.endc

.end
