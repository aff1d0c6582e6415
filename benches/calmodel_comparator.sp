calmodel comparator run: input offset by bisection on a DC input
* Each step is a fresh transient of the same instance, so the sample's mismatch
* holds through the search. The input reaches the comparator through the rppd
* and cap_cmim network of the comparator_check bench; the strobe rises at 100 ns,
* after bias_gen and the preamp have settled, and dec is read 8 ns later.

.param vcm=0.3 vid=0 tstrobe=100n
.csparam supply={vdd} span=0.1 steps=14

* BIAS
ven en_src 0 {vdd}
ren en_src en 1k
xbias vdd 0 en bias_ok nb_core nb_buf pb_load pb_pre vcpl vbuf vdet bias_gen
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.1

* INPUT
vp inp_src 0 {vcm + vid/2}
vn inn_src 0 {vcm - vid/2}
xrp inp_src inp 0 rppd w=0.5e-6 l=3.5e-6 m=1 b=0
xcp inp 0 cap_cmim w=26e-6 l=26e-6 m=1
xrn inn_src inn 0 rppd w=0.5e-6 l=3.5e-6 m=1 b=0
xcn inn 0 cap_cmim w=26e-6 l=26e-6 m=1

* STROBE THROUGH A KIT-CELL DRIVER
vst st_src 0 pwl(0 0 {tstrobe} 0 {tstrobe+100p} {vdd})
rst st_src st_in 100
xst strobe st_in vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST AND ITS LOAD
xcmp vdd 0 inp inn strobe dec pb_pre comparator
xload dec_load dec vdd 0 sg13g2_buf_1

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(dec)
let low = -span
let high = span

* ENDS OF THE RANGE
* Each decision leaves its run through a variable, because destroy clears
* every vector that the run's plot holds.
alterparam vid = $&low
reset
tran 0.1n 108n 0 0.2n
let decision = v(dec)[length(v(dec)) - 1]
set at_low = "$&decision"
destroy all
alterparam vid = $&high
reset
tran 0.1n 108n 0 0.2n
let decision = v(dec)[length(v(dec)) - 1]
set at_high = "$&decision"
destroy all

* BISECTION
let k = 0
while k lt steps
  let middle = 0.5 * (low + high)
  alterparam vid = $&middle
  reset
  tran 0.1n 108n 0 0.2n
  let decision = v(dec)[length(v(dec)) - 1]
  set decided = "$&decision"
  destroy all
  let decision = $decided
  if decision gt 0.5 * supply
    let high = middle
  else
    let low = middle
  end
  let k = k + 1
end
let trip = 0.5 * (low + high)
echo "dec_at_low_v = $at_low"
echo "dec_at_high_v = $at_high"
echo "trip_v = $&trip"
.endc
.end
