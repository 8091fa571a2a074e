* broken deck: an instance of a subcircuit that no library holds
Vdd vdd 0 {vdd}
X1 vdd 0 nomodel
.control
set num_threads=1
op
.endc
.end
