* Loop gain by Tian's double injection: the control-language lines that the loop decks include.
* Included once per probe inside .control, by loop.sp and by its known-answer check, loop_known.sp.

*
* The deck breaks the loop with a probe of two sources, both ac 0 and dc 0:
*   Vx LD DRV dc 0 ac 0     in series with the loop, + on the load side, - on the driver side
*   Ix 0 LD dc 0 ac 0       a current into the load side
* so that the operating point is the closed loop's. Before the .include it sets
*   lp_v, lp_i      the names of those two sources
*   lp_drv, lp_ld   the driver-side and load-side nodes
*   lp_ac           the ac sweep ("dec 40 0.01 1g")
* Two ac runs at the one operating point:
*   1 V injected by lp_v:  Tv = -v(drv)/v(ld)
*   1 A injected by lp_i:  Ti = i_drv/i_ld = i(lp_v)/(1 - i(lp_v)), with i(lp_v) the current
*                          from the load side through the probe into the driver side
* and the return ratio (Middlebrook's general result, Tian's form)
*   T = (Tv Ti - 1)/(Tv + Ti + 2)
* which is positive at low frequency for negative feedback. At a crossing of |T| = 1 the phase
* margin is 180 + phase(T), the phase unwrapped from the sweep's first point; the crossing is
* interpolated linearly in log f between sweep points (|T| in log, phase linear).
*
* Results, in the current plot (the second ac run):
*   lp_pm      deg, the worst margin over all crossings of |T| = 1
*   lp_fc      Hz, the crossing of that margin
*   lp_ncross  number of crossings
*   lp_pm1     deg, the margin at the first (lowest) crossing, and lp_fc1 its frequency
*   lp_t0      |T| at the sweep's first point
* A sweep with no crossing, with |T| < 1 at its first point or |T| >= 1 at its last, or with
* T not positive at its first point (|phase| >= 90 deg: positive feedback, or a wrong probe
* orientation), gives margins of -180 and crossovers of 0, so that no earlier run's value can
* stand in for this one.
* voltage injection
alter $lp_i acmag = 0
alter $lp_v acmag = 1
ac $lp_ac
let lp_tv = -v($lp_drv)/v($lp_ld)
set lp_plot = $curplot
* current injection
alter $lp_v acmag = 0
alter $lp_i acmag = 1
ac $lp_ac
alter $lp_i acmag = 0
let lp_tv = {$lp_plot}.lp_tv
let lp_ix = i($lp_v)
let lp_ti = lp_ix/(1 - lp_ix)
let lp_t = (lp_tv*lp_ti - 1)/(lp_tv + lp_ti + 2)

* magnitude and unwrapped phase (deg), the phase taken near 0 at the first point
let lp_f = real(frequency)
let lp_mag = mag(lp_t)
let lp_ph = 180/pi*cph(lp_t)
let lp_ph = lp_ph - 360*floor(lp_ph[0]/360 + 0.5)
let lp_t0 = lp_mag[0]
let lp_len = length(lp_mag)

* every crossing of |T| = 1; keep the worst margin
let lp_pm = -180
let lp_fc = 0
let lp_pm1 = -180
let lp_fc1 = 0
let lp_ncross = 0
let lp_k = 1
while lp_k < lp_len
  let lp_a = lp_mag[lp_k - 1]
  let lp_b = lp_mag[lp_k]
  if (lp_a >= 1 and lp_b < 1) or (lp_a < 1 and lp_b >= 1)
    let lp_w = ln(lp_a)/(ln(lp_a) - ln(lp_b))
    let lp_fx = lp_f[lp_k - 1]*(lp_f[lp_k]/lp_f[lp_k - 1])^lp_w
    let lp_px = 180 + lp_ph[lp_k - 1] + lp_w*(lp_ph[lp_k] - lp_ph[lp_k - 1])
    if lp_ncross < 0.5
      let lp_pm1 = lp_px
      let lp_fc1 = lp_fx
    end
    if lp_ncross < 0.5 or lp_px < lp_pm
      let lp_pm = lp_px
      let lp_fc = lp_fx
    end
    let lp_ncross = lp_ncross + 1
  end
  let lp_k = lp_k + 1
end
if lp_ncross < 0.5 or lp_t0 < 1 or lp_mag[lp_len - 1] >= 1 or abs(lp_ph[0]) >= 90
  let lp_pm = -180
  let lp_fc = 0
  let lp_pm1 = -180
  let lp_fc1 = 0
end
