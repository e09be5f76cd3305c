# The product ladder

ccdd_aux3 is the three-stage auxiliary-path ladder: a split first stage, a split upper stage and a plain last
stage with six pump units and three split units of 30 x 30 um a half, and the stacked output reservoir inside
(90,066 um2). Its benches run on the netlist that signoff extracts with R and C, at 0.5 V peak per side,
12.5 MHz and every corner of the specification. The conventional ccdd_conv3 beside it is the baseline.

## Figures

Every extracted figure below is from `signoff run signoff/rectifier.toml --only spec` on 2026-12-24, run
folders `build/signoff/rectifier/spec/BENCH/CORNER`, at commit 6cd790b. The schematic column is the topology
study's three reference stages at tt (`ref3`, "Topology study of the split-capacitor and auxiliary-path
stages"), which has no reservoir extraction and no junction devices.

| figure | schematic, tt | tt | ss_cold | ss_hot | ff_cold | ff_hot | row |
|---|---|---|---|---|---|---|---|
| VCR | 4.631 | 4.303 | 3.084 | 4.326 | 4.220 | 4.005 | vcr (at least 3.0): met |
| PCE (%) | 47.4 | 43.39 | 27.51 | 42.01 | 44.70 | 37.11 | pce (at least 35 %): missed at ss_cold |
| ripple (mV) | 9.15 | 9.63 | 7.26 | 8.84 | 10.70 | 11.12 | ripple (at most 20 mV): met |
| ccdd_conv3 VCR | 3.946 | 3.796 | 3.361 | 3.746 | 3.832 | 3.681 | |
| ccdd_conv3 PCE (%) | 73.1 | 70.46 | 61.96 | 68.74 | 72.69 | 65.52 | |
| V_DN (mV) | | 181.0 | 145.6 | 197.6 | 168.8 | 168.9 | |
| V_DP (mV) | | 339.4 | 660.2 | 346.0 | 354.5 | 256.9 | |
| equation 12 (V) | | 2.4386 | 1.5826 | 2.3692 | 2.4303 | 2.7226 | |
| simulated V_DCN (V) | 2.315 | 2.1515 | 1.5420 | 2.1628 | 2.1100 | 2.0023 | |
| model error (%) | | 13.35 | 2.63 | 9.55 | 15.18 | 35.98 | model_aux (at most 20 %): missed at ff_hot |
| pump droop a stage (mV) | | 157.8 | 100.8 | 141.4 | 175.0 | 166.0 | |
| split-half droop a split stage (mV) | | 631.1 | 403.1 | 565.4 | 699.9 | 664.1 | |
| VCR at 600 Ohm | | 0.0945 | 0.0769 | 0.0961 | 0.0897 | 0.1104 | |
| ccdd_conv3 VCR at 600 Ohm | | 0.1050 | 0.0781 | 0.1061 | 0.0998 | 0.1194 | |
| gain at 600 Ohm (%) | | -10.08 | -1.61 | -9.39 | -10.17 | -7.57 | vcr_gain_600 (stretch, at least 15 %): missed |
| unloaded output (V) | | 2.897 | 3.269 | 2.897 | 2.909 | 2.841 | |

The stretch rows vcr_stretch (3.5) and pce_stretch (50 %) miss at ss_cold and at every corner. The 40 mismatch
samples of steady at tt gave VCR 4.296 to 4.309 and PCE 43.26 to 43.46 %, so vcr_mismatch and pce_mismatch are
met. At 600 Ohm both ladders collapse to a VCR near 0.1, and the product gives less than the baseline there.

PCE at ss_cold is the binding miss. It is the loss that the fourth review (finding E1) attributes to the drive
buses, and the unit on the extraction loss takes it first. The model_aux error follows the split-half droop,
which equation 12 leaves out. It is largest at ff_hot, where the unit capacitance is least.

## Device stress and well bias

| figure | bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| stress_v (V) | steady | 1.239 | 1.382 | 1.257 | 1.239 | 1.100 |
| stress_v (V) | idle | 1.967 | 2.246 | 1.975 | 1.980 | 1.987 |
| junction_mv (mV) | steady | 80.2 | 54.0 | 79.0 | 79.3 | 85.0 |
| junction_mv (mV) | idle | 120.6 | 98.9 | 120.1 | 117.3 | 129.6 |
| stress_mim_v (V) | idle | 2.919 | 3.276 | 2.916 | 2.927 | 2.908 |

stress_steady, junction_steady and junction_idle are met. stress_idle misses at every corner: the unloaded
ladder puts 1.97 to 2.25 V from the gate of a stage-2 main PMOS to its n-well, the latch that the topology study
found. The worst junction in steady state is a p-well of the last stage (vlb) over its deep n-well, 54 to
85 mV forward.

## Method

The steady, idle, model and heavy decks are typed by `benches/decks.sh` and start from the corner's row of
`benches/settled.txt`, the node voltages at the start of a drive period at the end of a long run of the
extracted ladder (`benches/settle.sh`, which runs the settle benches through `signoff sim`, 400 periods and a
settling test of 0.05 % or 0.25 mV). A deck finds its row from the kit's oxide corner and the temperature. It runs
60 periods, then blocks of 20 until the means of the last two windows of 20 periods agree within 0.2 % or 1 mV,
up to 600 periods, and voids at the cap. Every run above settled in its first block.

The 60-period steady run agrees with the 400-period settle run within 0.05 % in VCR and PCE at tt (2.15145
against 2.15040 V, 43.390 against 43.370 %) and at ss_cold (1.54197 against 1.54132 V). Its ripple is 6 % higher
(9.63 against 9.05 mV at tt), which misses the 0.2 % that the plan asks of a shortened run, and stands as a
listed miss. The scratch run with the pump capacitors cut to one tenth was not run.

V_DN and V_DP are read by `hue-ladder model` off the waveforms that the model deck writes: for each half, the
rail at the instant of the pumped node's least and greatest value in the last window, averaged over both halves
of every stage.

## Second method at tt

The heavy bench printed VCR 0.0944547 for ccdd_aux3 and 0.105045 for ccdd_conv3, and 100 (0.0944547 - 0.105045) /
0.105045 = -10.082 %, the printed vcr_gain_pct (-10.0821). Equation 12 from the printed V_DN and V_DP gives
3 (1.5 - 0.18103 - 0.33943) - 0.5 = 2.4386 V, the printed model, and (2.4386 - 2.1515) / 2.1515 = 13.34 %
against the printed 13.348 % (rounded up from the unrounded drops). The idle stress at tt was read again by
loading `build/signoff/rectifier/spec/idle/tt/idle.raw` into ngspice without the stress script: the largest
|v(x2.a) - v(x2.nwb)|, the gate to body of x2.xmp2, is 1.96712 V at 63.61 ns, the printed stress_v and instant.
