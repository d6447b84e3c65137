* Cs and Cf of the MIM array sample

* Bottom plates, one driven at a time; top plates held at ground through probes
Vb_csp csp_b 0 dc 0 ac 0
Vb_cfp cfp_b 0 dc 0 ac 0
Vb_csn csn_b 0 dc 0 ac 0
Vb_cfn cfn_b 0 dc 0 ac 0
Vt_csp csp_t 0 0
Vt_cfp cfp_t 0 0
Vt_csn csn_t 0 0
Vt_cfn cfn_t 0 0
X1 csp_t csp_b cfp_t cfp_b csn_t csn_b cfn_t cfn_b 0 mim_csf

.control
* Capacitance from each bottom plate to its own top plate at 1 MHz
foreach cap csp cfp csn cfn
    alter @Vb_{$cap}[acmag] = 1
    ac lin 1 1meg 1meg
    let c = mag(i(Vt_{$cap})) / (2 * pi * 1e6) * 1e15
    set $cap = "$&c"
    alter @Vb_{$cap}[acmag] = 0
end

let csp = $csp
let cfp = $cfp
let csn = $csn
let cfn = $cfn
let ratio_p = csp / cfp
let ratio_n = csn / cfn
let deviation_p = (ratio_p - 1) * 100
let deviation_n = (ratio_n - 1) * 100
let mismatch = (ratio_p - ratio_n) / ((ratio_p + ratio_n) / 2) * 100
let unit = (csp + cfp + csn + cfn) / 48
echo "csp_ff = $&csp"
echo "cfp_ff = $&cfp"
echo "csn_ff = $&csn"
echo "cfn_ff = $&cfn"
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
echo "ratio_p_dev_pct = $&deviation_p"
echo "ratio_n_dev_pct = $&deviation_n"
echo "half_mismatch_pct = $&mismatch"
echo "unit_ff = $&unit"
.endc
.end
