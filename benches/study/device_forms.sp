* device forms: one nf=8 device against eight single fingers, and 30 x 30 um units of both MIM devices
.include ../models_tt.spice
.option temp=27

* nf form as written by the netlister, finger form as extracted by Magic
vd1 d1 0 0.1
vd2 d2 0 0.1
vg g 0 0.5
xa d1 g 0 0 sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=8
xb1 d2 g 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5
xb2 d2 g 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5
xb3 d2 g 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5
xb4 d2 g 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5
xb5 d2 g 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5
xb6 d2 g 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5
xb7 d2 g 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5
xb8 d2 g 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5

vc c 0 dc 0 ac 1
xc c 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* the upper device of a stacked unit, top plate first as the netlister writes it
vu u 0 dc 0 ac 1
xu 0 u sky130_fd_pr__cap_mim_m3_2 W=30 L=30

.control
set num_threads=1
op
let id_nf = -i(vd1)
let id_fingers = -i(vd2)
print id_nf id_fingers
ac lin 1 12.5meg 12.5meg
let c_unit = imag(-i(vc)) / (2 * pi * 12.5e6)
let c_upper = imag(-i(vu)) / (2 * pi * 12.5e6)
print c_unit c_upper
.endc
.end
