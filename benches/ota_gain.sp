* ota open-loop dc gain over the output swing

* supply and bias from the project's bias cell
vvdd vdd 0 {vdd}
iiref vdd iref 10u
vbiaspd bias_pd 0 0
* the restart string is off (restart_n high), as once sample_valid is up
xbias iref bias_pd vdd vbp vbpc vbnc vbn vcmref vocm vsum vdd 0 bias

* inputs at vsum, the summing-node level in hold, split by the swept differential voltage
vid vid 0 0
einp inp vsum vid 0 0.5
einn inn vsum vid 0 -0.5

xota inp inn outp outn vcmfb vbp vbpc vbnc vbn vdd 0 ota
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* the switched-capacitor cmfb cannot hold a dc operating point, so a bench fixture takes its place:
* an ideal amplifier that holds the output common mode at the level the closed loop settles at in
* this corner (cm_settled, from the corner's parameters), moved by cm_shift. It sees only the common
* mode, so it leaves the differential gain alone.
ecm vcmfb 0 vol='v(vcmref) + 20 * ((v(outp) + v(outn)) / 2 - {cm_settled} - {cm_shift})'

* starting guess at the balanced state, without which the operating point at ss_cold needs
* ngspice's transient fallback. the replica's fold node is guessed too, because without it that
* fallback did not end within the bench's time-out at ff_hot with the common mode 45 mV high
.nodeset v(outp)={0.417 * vdd} v(outn)={0.417 * vdd} v(xota.foldp)={0.167 * vdd} v(xota.foldn)={0.167 * vdd}
+ v(xbias.cm_fold)={0.167 * vdd}

.control
set noaskquit
save vid outp outn vocm

* each half of the swing is swept from the balanced state after a reset, since an operating point
* with the output against a rail, or one that starts from the last sweep, fails the same way
foreach half 1 -1
  let stop = $half * 6m
  let step = $half * 2u
  reset
  dc vid 0 $&stop $&step
  let vod = v(outp) - v(outn)
  let gain = deriv(vod) / deriv(v(vid))
  let inside = abs(vod) le 0.25
  let masked = gain * inside + 1e9 * (1 - inside)
  let lowest = vecmin(masked)
  let highest = vecmax(gain * inside)
  let reach = vecmax(abs(vod))
  let cm_mv = 1e3 * mean((v(outp) + v(outn)) / 2 * inside) / mean(inside)
  let vocm_mv = 1e3 * mean(v(vocm))
  echo reach_v = $&reach
  echo cm_mv = $&cm_mv
  echo vocm_mv = $&vocm_mv
  set lowest_$half = $&lowest
  set highest_$half = $&highest
  set reach_$half = $&reach
end

if $reach_1 ge 0.25 & $reach_-1 ge 0.25
  let gain_db = 20 * log10(min($lowest_1, $lowest_-1))
  let peak_db = 20 * log10(max($highest_1, $highest_-1))
  echo gain_db = $&gain_db
  echo peak_gain_db = $&peak_db
else
  echo the sweep did not reach +-0.25 V at the output, so no gain figure is printed
end
.endc

.end
