* Library resistor samples at a small bias

.param vbias = 0.1

* A at vbias, B and the ring at ground
Va10k a10k 0 {vbias}
X10k a10k 0 0 res_10k
Va100k a100k 0 {vbias}
X100k a100k 0 0 res_100k

.control
set num_threads=1
op
let r10k = v(a10k) / -i(Va10k) / 1e3
let r100k = v(a100k) / -i(Va100k) / 1e3
echo "r10k_kohm = $&r10k"
echo "r100k_kohm = $&r100k"
.endc
.end
