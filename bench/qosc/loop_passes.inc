*ng_script
* the loop's pole at the present ibias: $passes passes from $frequency, each with
* the off-diagonal product at the frequency of the pass before; leaves the
* figures of loop_pole.inc in the current plot and the pole's frequency in
* $frequency; the includes are found under $bench_root
foreach pass $passes
  source $bench_root/bench/qosc/admittance.inc
  source $bench_root/bench/qosc/loop_pole.inc
end
