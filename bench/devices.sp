* single devices: thresholds, gm/Id, input pair Vsg, off leakage and MiM density
* threshold = Vgs (Vsg) at a drain current of 100 nA x W/L, |Vds| = 0.6 V, body at source
* every device current below is -i() of the source on its drain

* nfet_01v8_lvt 10/0.5
Vgn gn 0 0
Vdn dn 0 0.6
X1 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5

* pfet_01v8_lvt 10/0.5 and 10/0.35, source and n-well at ground, gate and drain below
Vgp 0 gp 0
Vdp1 0 dp1 0.6
Vdp2 0 dp2 0.6
X2 dp1 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
X3 dp2 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35

* off leakage at W = 1 um
* held at 1.2 V, not at {vdd}, the drain voltage of the leakage table; below
* about 1.2 pA the figure is ngspice's gmin (1e-12 S across the drain junction)
Vleak1 0 dl1 1.2
Vleak2 0 dl2 1.2
Vleak3 0 dl3 1.2
Vleak4 dl4 0 1.2
X4 dl1 0 0 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X5 dl2 0 0 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
X6 dl3 0 0 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=1
X7 dl4 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35

* one input pair side, 8 x 10 um, n-well at source
* gate at ground and drain 0.125 V below it, the pair bench's levels shifted down
Is 0 s 31u
Vdi di 0 -0.125
X8 di 0 s s sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X9 di 0 s s sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X10 di 0 s s sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X11 di 0 s s sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X12 di 0 s s sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X13 di 0 s s sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X14 di 0 s s sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X15 di 0 s s sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35

* MiM units, 10 x 10 and 20 x 20 um
Vc1 top 0 dc 0 ac 1
Vc2 top20 0 dc 0 ac 1
XC1 top 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2 top20 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.control
set num_threads=1

* nfet threshold and gm/Id
dc Vgn -0.3 1.2 1m
let id = -i(vdn)
let gmid = deriv(id) / id
meas dc vt_nfet_l0p5_v when id=2e-6
meas dc gmid_nfet_l0p5_i10n_per_um find gmid when id=1e-7
meas dc gmid_nfet_l0p5_i100n_per_um find gmid when id=1e-6
meas dc gmid_nfet_l0p5_i1u_per_um find gmid when id=1e-5
meas dc gmid_nfet_l0p5_i10u_per_um find gmid when id=1e-4

* pfet thresholds and gm/Id
dc Vgp -0.3 1.2 1m
let id_l0p5 = -i(vdp1)
let id_l0p35 = -i(vdp2)
let gmid = deriv(id_l0p35) / id_l0p35
meas dc vt_pfet_l0p5_v when id_l0p5=2e-6
meas dc vt_pfet_l0p35_v when id_l0p35=2.857e-6
meas dc gmid_pfet_l0p35_i10n_per_um find gmid when id_l0p35=1e-7
meas dc gmid_pfet_l0p35_i100n_per_um find gmid when id_l0p35=1e-6
meas dc gmid_pfet_l0p35_i300n_per_um find gmid when id_l0p35=3e-6
meas dc gmid_pfet_l0p35_i1u_per_um find gmid when id_l0p35=1e-5
meas dc gmid_pfet_l0p35_i10u_per_um find gmid when id_l0p35=1e-4

* leakage and input pair Vsg
op
let leak_pfet_l0p35_na_per_um = -i(vleak1) * 1e9
let leak_pfet_l0p5_na_per_um = -i(vleak2) * 1e9
let leak_pfet_l1_na_per_um = -i(vleak3) * 1e9
let leak_nfet_l0p35_na_per_um = -i(vleak4) * 1e9
let vsg_pfet_w80_l0p35_i31u_v = v(s)
print leak_pfet_l0p35_na_per_um
print leak_pfet_l0p5_na_per_um
print leak_pfet_l1_na_per_um
print leak_nfet_l0p35_na_per_um
print vsg_pfet_w80_l0p35_i31u_v

* MiM density over the drawn area
ac lin 1 1meg 1meg
let omega = 2 * pi * real(frequency)
let mim_density_ff_per_um2 = -imag(i(vc1)) / omega / 100 * 1e15
let mim_density_w20_ff_per_um2 = -imag(i(vc2)) / omega / 400 * 1e15
print mim_density_ff_per_um2
print mim_density_w20_ff_per_um2
.endc

.end
