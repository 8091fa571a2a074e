*ng_script
* the loop's pole at the present ibias, as in excess.sp: $passes passes from
* $frequency; leaves loop_epsilon in the current plot and the pole's frequency in
* $frequency; the includes are found under $bench_root
foreach pass $passes
  source $bench_root/bench/qosc/admittance.inc
  source $bench_root/bench/qosc/loop_pole.inc
end
