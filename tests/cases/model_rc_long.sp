rc step response, tau 2 ns, long enough to be stopped

v1 in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 2p
.tran 1p 20u

.control
run
meas tran crossing when v(out)=0.6321205588 rise=1
let tau = 1e9 * crossing
let tau_rounded = floor(tau * 100 + 0.5) / 100
echo "tau_ns = $&tau_rounded"
.endc

.end
