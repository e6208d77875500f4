#!/usr/bin/env bash
# Writes the model's test parameter files params_tt.txt and params_ss.txt
set -euo pipefail
cd "$(dirname "$0")"

# The ring follows f = K / (C0 + b - A tanh((vi - vmid)/V0) - S (vp - vmid)), in units of one bank
# unit, which gives a saturating vi range like the transistor ring's. Pump currents are linear in code.
# ring_slow and ring_fast scale the corner's ring by the given factors.
generate() {
  local corner=$1 out=$2
  shift 2
  awk -v corner="$corner" "$@" '
  function ring(name, scale,    b, i, j, vi, vp, c) {
    for (b = 0; b <= 15; b++)
      for (i = 0; i < 7; i++)
        for (j = -1; j <= 1; j++) {
          vi = 0.35 + i * (vdd - 0.4 - 0.35) / 6
          vp = vmid + 0.2 * j
          c = c0 + b - a * tanh((vi - vmid) / v0) - s * (vp - vmid)
          printf "%s %d %.4f %.4f %.6e\n", name, b, vi, vp, scale * k / c
        }
  }
  function tanh(x) { return (exp(x) - exp(-x)) / (exp(x) + exp(-x)) }
  function atanh(x) { return 0.5 * log((1 + x) / (1 - x)) }
  BEGIN {
    vmid = vdd / 2
    printf "# Test input written here for the loop model by params_generate.sh, numbers near the first transistor loop at %s\n", corner
    printf "corner %s\nvdd %.2f\ntemp %d\nfref 50e6\nvmid %.4f\nzmid %g\nrp %g\ncp %g\ncvp %g\nci %g\ncvi %g\n", \
      corner, vdd, temp, vmid, zmid, rp, cp, cvp, ci, cvi
    printf "t_reset %g\nileak_vi %g\ndiv_delay %g\ntw %g\n", treset, ileak, divdelay, tw
    printf "ramp %g\nramp_delay %g\nramp_flag %g\nramp_preset %g\n", ramp, rampdelay, rampflag, ramppreset
    # thresholds where vi has used 0.6 of a step of reach
    printf "vt_hi %.4f\nvt_lo %.4f\n", vmid + v0 * atanh(0.6 / a), vmid - v0 * atanh(0.6 / a)
    for (code = 0; code < 32; code++) printf "ip_up %d %.4e\n", code, code * ipup
    for (code = 0; code < 32; code++) printf "ip_dn %d %.4e\n", code, code * ipdn
    for (code = 0; code < 32; code++) printf "ii_up %d %.4e\n", code, code * iiup
    for (code = 0; code < 32; code++) printf "ii_dn %d %.4e\n", code, code * iidn
    split("4 8 16 31", codes, " ")
    for (n = 1; n <= 4; n++) printf "qsw_p %d %.4e\n", codes[n], codes[n] * qp
    for (n = 1; n <= 4; n++) printf "qsw_i %d %.4e\n", codes[n], codes[n] * qi
    split("0 0.3 0.45 0.55 0.65 0.75 0.85 0.95 1.1 1.4", gates, " ")
    split("0 0 0.03 0.15 0.38 0.62 0.82 0.93 0.98 0.995", shares, " ")
    for (n = 1; n <= 10; n++) printf "unit %g %g\n", gates[n], shares[n]
    printf "unit %.2f 1\n", vdd
    ring("ring", 1)
    ring("ring_slow", slow)
    ring("ring_fast", fast)
  }' > "$out"
}

generate tt params_tt.txt -v vdd=1.8 -v temp=27 -v zmid=446 -v rp=30e3 -v cp=0.27e-12 -v cvp=0.12e-12 \
  -v ci=7.2e-12 -v cvi=0.6e-12 -v treset=150e-12 -v ileak=0.3e-9 -v divdelay=1.2e-9 -v tw=1e-9 \
  -v ramp=9e-3 -v rampdelay=3.5e-3 -v rampflag=13.5e-3 -v ramppreset=0.3e-3 \
  -v ipup=15.625e-6 -v ipdn=15.5e-6 -v iiup=0.62e-6 -v iidn=0.615e-6 -v qp=0.375e-15 -v qi=0.005e-15 \
  -v k=6217e6 -v c0=5.87 -v a=1.0 -v v0=0.342 -v s=0.449 -v slow=0.855 -v fast=1.17

generate ss params_ss.txt -v vdd=1.71 -v temp=125 -v zmid=959 -v rp=33e3 -v cp=0.29e-12 -v cvp=0.12e-12 \
  -v ci=7.6e-12 -v cvi=0.6e-12 -v treset=300e-12 -v ileak=1.0e-9 -v divdelay=1.8e-9 -v tw=1.1e-9 \
  -v ramp=10.8e-3 -v rampdelay=4.2e-3 -v rampflag=16.2e-3 -v ramppreset=0.36e-3 \
  -v ipup=14.2e-6 -v ipdn=14.0e-6 -v iiup=0.56e-6 -v iidn=0.55e-6 -v qp=0.375e-15 -v qi=0.005e-15 \
  -v k=4268.7e6 -v c0=5.27 -v a=0.85 -v v0=0.326 -v s=0.40 -v slow=1 -v fast=1.37
