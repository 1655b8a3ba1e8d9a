* WORKING STATE
* The windows allow for mismatch (VCM carries twice the buffer's offset) and stay far
* inside the false states met so far, which sat 50 mV or more off.
let vcm_mv = (v(VCM) - 2 * v(tref_src)) * 1e3
let sum_mv = (v(xdut.copy) - v(VCM)) * 1e3
let re_mv = (v(RE) - v(vset_src)) * 1e3
let state_ok = (abs(vcm_mv) lt 20) * (abs(sum_mv) lt 5) * (abs(re_mv) lt 10)
