* sleep current of the bias block, the VCM reference and the limiter, each alone and together
* en low and the host's ibias off; the limiter sees the levels that sleep leaves on
* its inputs (vbp and the taps at vdd) and out_i held at vdd, whose current counts

* bias block alone
Vdb vdb 0 {vdd}
Xbias_alone vdb 0 0 0 enb_b vbp_b vcp_b vcn_b bias

* VCM reference alone
Vdv vdv 0 {vdd}
Xvcm_alone vdv 0 0 vdv vdv vcm_v vhi_v vlo_v vcm

* limiter alone
Vdl vdl 0 {vdd}
Vol ol 0 {vdd}
Xlim_alone vdl 0 0 vdl vdl vdl ol limiter

* the three together
Vdt vdt 0 {vdd}
Vot ot 0 {vdd}
Xbias vdt 0 0 0 enb vbp vcp vcn bias
Xvcm vdt 0 0 enb vbp vcm vhi vlo vcm
Xlim vdt 0 0 vbp vhi vlo ot limiter

.control
set num_threads=1
op
let sleep_bias_na = -i(vdb) * 1e9
let sleep_vcm_na = -i(vdv) * 1e9
let sleep_limiter_na = (-i(vdl) - i(vol)) * 1e9
let sleep_blocks_na = (-i(vdt) - i(vot)) * 1e9
print sleep_bias_na sleep_vcm_na sleep_limiter_na sleep_blocks_na
.endc

.end
