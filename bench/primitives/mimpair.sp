* mim pair mismatch: extracted capacitor pair, each side from its top plate to the grounded bottom plate
* at 1 MHz, where the wiring resistance does not count; the other top plate is held at the same level with no ac drive, so the coupling between the sides counts in both

.param vplate = 0.425

* the pair has no supply pin; the corner's supply is set only so that the run names it
Vdd vdd 0 {vdd}

Va ta 0 dc {vplate} ac 1
Vb tb 0 dc {vplate} ac 0
Xdut ta tb 0 mimcap_w10_l10_u4

.control
set num_threads=1
ac lin 1 1meg 1meg
let ca_ff = -imag(i(va)) / (2 * pi * real(frequency)) * 1e15
set first = $curplot

alter @va[acmag] = 0
alter @vb[acmag] = 1
ac lin 1 1meg 1meg
let cb_ff = -imag(i(vb)) / (2 * pi * real(frequency)) * 1e15
let ca_ff = {$first}.ca_ff

* a side that reads no capacitance prints no figure
if ca_ff > 0 & cb_ff > 0
  let mismatch_signed_pct = 100 * (ca_ff - cb_ff) / ((ca_ff + cb_ff) / 2)
  let mismatch_pct = abs(mismatch_signed_pct)
  print ca_ff
  print cb_ff
  print mismatch_signed_pct
  print mismatch_pct
else
  echo "no capacitance read on one side"
end
.endc

.end
