startup: bias outputs and mirrored currents after power-down release

.options method=gear reltol=1e-4

* the reference and the load have their own supplies, so i(vdd) is the bias block alone
vdd vdd 0 {vdd}
vload load 0 {vdd}
iiref load iref 10u

vpd pdsrc 0 pwl(0 {vdd} 200n {vdd} 201n 0)
rpd pdsrc bias_pd 50

xbias iref bias_pd vbp vbpc vbnc vbn vcmref vocm vsum vdd 0 bias

* ota as the load, with its cm sinks on vcmref as in the cmfb preset
* the inputs sit at the summing-node level and the outputs are held at the output common mode.
* the cmfb capacitors on vocm and vcmref are estimated.
vota ota_supply 0 {vdd}
vcm cm 0 0.2
vout out 0 0.5
xota cm cm out out vcmref vbp vbpc vbnc vbn ota_supply 0 ota
ccmfb vcmref 0 150f
cocm vocm 0 150f

* open bottom-plate switches on vsum
csum vsum 0 50f

.control
save v(bias_pd) v(vdd) v(vbp) v(vbpc) v(vbnc) v(vbn) v(vcmref) v(vocm) v(vsum) i(vdd) i(vota) i(vout)
tran 0.1n 1.3u

let pd_level = v(bias_pd)/v(vdd)
meas tran release when pd_level=0.5 fall=1
let final_time = release + 1u

* supply current before release and after settling
meas tran idd_pd avg i(vdd) from=100n to=190n
meas tran idd_active avg i(vdd) from=1.1u to=1.19u
let pd_current_ua = -idd_pd*1e6
let active_current_ua = -idd_active*1e6

* band of 1% around the value 1 us after release
* the pmos lines are judged on their distance from vdd, which sets their current.
foreach line vbn vbnc vcmref vocm vsum
  meas tran final_$line find v($line) at=$&final_time
  let error_$line = abs(v($line) - final_$line)/abs(final_$line)
  meas tran last_$line when error_$line=0.01 cross=last
end
foreach line vbp vbpc
  meas tran final_$line find v($line) at=$&final_time
  let error_$line = abs(v($line) - final_$line)/abs(v(vdd) - final_$line)
  meas tran last_$line when error_$line=0.01 cross=last
end
let ota_current = -i(vota)
meas tran final_ota_current find ota_current at=$&final_time
let error_ota_current = abs(ota_current - final_ota_current)/abs(final_ota_current)
meas tran last_ota_current when error_ota_current=0.01 cross=last

* current the ota outputs push into the output common mode, both sides together
meas tran imbalance find i(vout) at=$&final_time
let imbalance_ua = imbalance*1e6

let latest = release
foreach name last_vbp last_vbpc last_vbnc last_vbn last_vcmref last_vocm last_vsum last_ota_current
  if $name > latest
    let latest = $name
  end
end
let settle_ns = (latest - release)*1e9
echo "settle_ns = $&settle_ns"
echo "pd_current_ua = $&pd_current_ua"
echo "active_current_ua = $&active_current_ua"
echo "imbalance_ua = $&imbalance_ua"
.endc

.end
