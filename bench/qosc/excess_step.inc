*ng_script
* one mismatch term: $element moved by $step either way from its value, the
* excess found by two passes from the nominal frequency, the element put back;
* prints "step TAG BASE PLUS_READ MINUS_READ EPSILON_PLUS EPSILON_MINUS"
let value = $element
set base = $&value

let value = $base + ($step)
alter $element = $&value
let value = $element
set plus_read = $&value
set frequency = $nominal_frequency
set passes = ( 1 2 )
source $bench_root/bench/qosc/loop_passes.inc
set epsilon_plus = $&loop_epsilon
destroy all

let value = $base - ($step)
alter $element = $&value
let value = $element
set minus_read = $&value
set frequency = $nominal_frequency
source $bench_root/bench/qosc/loop_passes.inc
set epsilon_minus = $&loop_epsilon
destroy all

alter $element = $base
echo "step $tag $base $plus_read $minus_read $epsilon_plus $epsilon_minus"
