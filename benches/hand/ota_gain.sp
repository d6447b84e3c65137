* OTA gain at 0 V from the operating point, against gm Rout

* make hand-ota runs this deck at tt on the schematic netlists of bias and
* ota, with the bias feeding the OTA as in ota_dc and both inputs at vcmi.
* The SC CMFB has no DC point, so an ideal source holds the sink gate at
* the voltage that puts the output common mode at vocm. The gain is gm of
* the input device times the two cascode stacks in parallel, each cascode
* taken with its body effect:
*   up   (gm_c + gmb_c) ro_c (ro_s || ro_in)   MCA over MPA and M1
*   down (gm_c + gmb_c) ro_c ro_s              MNCA over MNSA
.include models.spice
.include bias.spice
.include ota.spice
.param vdd = 1.8
.param vcmi = 1.2
.param vocm = 0.8

Vdd vdd 0 {vdd}
Vocm vocm 0 {vocm}
Vcmi in 0 {vcmi}
Vphi1 phi1 0 {vdd}
Vphi2 phi2 0 0

Xbias vdd 0 vdd ntop ncas pcas pcmp1 pcmp2 ncmp1 ncmp2 bias
Vpcmp1 pcmp1 0 0.6
Vpcmp2 pcmp2 0 0.6
Vncmp1 ncmp1 0 {vdd - 0.75}
Vncmp2 ncmp2 0 {vdd - 0.75}
Xota vdd 0 in in outp outn vocm phi1 phi2 ntop ncas pcas ota

* Hold the sink gate where the output common mode sits at vocm
Bgate xota.cmfb 0 V = 0.55 + 1e3 * ((v(outp) + v(outn)) / 2 - {vocm})

.control
set num_threads=1
op
let gm_in = @m.xota.xm1.msky130_fd_pr__nfet_01v8[gm]
let ro_in = 1 / @m.xota.xm1.msky130_fd_pr__nfet_01v8[gds]
let gm_cp = @m.xota.xmca.msky130_fd_pr__pfet_01v8[gm] + @m.xota.xmca.msky130_fd_pr__pfet_01v8[gmbs]
let ro_cp = 1 / @m.xota.xmca.msky130_fd_pr__pfet_01v8[gds]
let ro_sp = 1 / @m.xota.xmpa.msky130_fd_pr__pfet_01v8[gds]
let gm_cn = @m.xota.xmnca.msky130_fd_pr__nfet_01v8[gm] + @m.xota.xmnca.msky130_fd_pr__nfet_01v8[gmbs]
let ro_cn = 1 / @m.xota.xmnca.msky130_fd_pr__nfet_01v8[gds]
let ro_sn = 1 / @m.xota.xmnsa.msky130_fd_pr__nfet_01v8[gds]
let r_up = gm_cp * ro_cp * (ro_sp * ro_in / (ro_sp + ro_in))
let r_down = gm_cn * ro_cn * ro_sn
let r_out = r_up * r_down / (r_up + r_down)
let gain = gm_in * r_out
let gain_hand_db = 20 * log10(gain)

let gm_in_us = gm_in * 1e6
let id_in_ua = @m.xota.xm1.msky130_fd_pr__nfet_01v8[id] * 1e6
let ro_in_mohm = ro_in / 1e6
let gm_cascode_p_us = gm_cp * 1e6
let ro_cascode_p_mohm = ro_cp / 1e6
let ro_source_p_mohm = ro_sp / 1e6
let gm_cascode_n_us = gm_cn * 1e6
let ro_cascode_n_mohm = ro_cn / 1e6
let ro_sink_n_mohm = ro_sn / 1e6
let r_up_mohm = r_up / 1e6
let r_down_mohm = r_down / 1e6
let r_out_mohm = r_out / 1e6
let sink_gate_v = v(xota.cmfb)
let output_cm_v = (v(outp) + v(outn)) / 2
echo "sink_gate_v = $&sink_gate_v"
echo "output_cm_v = $&output_cm_v"
echo "id_in_ua = $&id_in_ua"
echo "gm_in_us = $&gm_in_us"
echo "ro_in_mohm = $&ro_in_mohm"
echo "gm_cascode_p_us = $&gm_cascode_p_us"
echo "ro_cascode_p_mohm = $&ro_cascode_p_mohm"
echo "ro_source_p_mohm = $&ro_source_p_mohm"
echo "gm_cascode_n_us = $&gm_cascode_n_us"
echo "ro_cascode_n_mohm = $&ro_cascode_n_mohm"
echo "ro_sink_n_mohm = $&ro_sink_n_mohm"
echo "r_up_mohm = $&r_up_mohm"
echo "r_down_mohm = $&r_down_mohm"
echo "r_out_mohm = $&r_out_mohm"
echo "gain_hand_db = $&gain_hand_db"
.endc
.end
