# Circuit of the stages

The auxiliary-path ladder changes the conventional CCDD ladder in two ways, following "A Design of Rectifier with High-Voltage Conversion Gain in 65 nm CMOS Technology for Indoor Light and RF Energy Harvesting", sections 2.4 and 2.5. The storage capacitor between stages is split into two halves that ride on opposite drive lines, and each stage gains a pair of diode-connected auxiliary PMOS. The text copy of that paper has no figures, so Figures 4 to 6 are known only from the text and equations 8 to 22. This page gives the stages as the project reads them. Where the text allows more than one reading, the choice comes from the topology study ("Topology study of the split-capacitor and auxiliary-path stages"), which ran every reading at schematic level.

The netlists are `reference/conv_stage.spice` for the conventional stages and `reference/split_stage.spice` for the split and plain stages. Both were written apart from the compiler, and the sizes are those of the drawn stages: each PMOS W = 40 um (16 fingers), L = 1 um, and a pump pair of 2 x 6 units of 30 x 30 um cap_mim_m3_1. Each NMOS is W = 20 um (8 fingers) in the conventional stages and W = 10 um (4 fingers) in the split and plain stages, whose auxiliary PMOS are W = 20 um (8 fingers), the sizes chosen in "Sizing of the product ladder".

## Conventional stage

| device | drain | gate | source | body |
|---|---|---|---|---|
| mn1 (nfet_01v8_lvt) | a | b | vl | vl (gnd in the first stage) |
| mn2 (nfet_01v8_lvt) | b | a | vl | vl (gnd in the first stage) |
| mp1 (pfet_01v8_lvt) | a | b | vh | vh |
| mp2 (pfet_01v8_lvt) | b | a | vh | vh |
| Cpa (cap_mim_m3_1) | a | | inp | |
| Cpb (cap_mim_m3_1) | b | | inn | |

The storage capacitor runs from vh to gnd. "Conventional stages" describes the drawn cells.

## Split stage

A split stage has two lower rails (vla, vlb) and two output halves (vha, vhb). Half a is pumped by inp through Cpa and feeds vha through mp1. Cs1b runs from vha to the complementary line inn, so vha rides on inn. Half b mirrors it, with Cs1a from vhb to inp.

| device | drain | gate | source | body or well |
|---|---|---|---|---|
| mn1 (nfet_01v8_lvt) | a | b | vla | own p-well on vla (gnd in the first stage) |
| mn2 (nfet_01v8_lvt) | b | a | vlb | own p-well on vlb (gnd in the first stage) |
| mp1 (pfet_01v8_lvt) | a | b | vha | n-well nwa |
| mp2 (pfet_01v8_lvt) | b | a | vhb | n-well nwb |
| mpa1 (pfet_01v8_lvt, auxiliary) | vha | vha | a | n-well nwa |
| mpa2 (pfet_01v8_lvt, auxiliary) | vhb | vhb | b | n-well nwb |
| msa1, msa2 (pfet_01v8_lvt, well selector) | nwa | vha, a | a, vha | n-well nwa |
| msb1, msb2 (pfet_01v8_lvt, well selector) | nwb | vhb, b | b, vhb | n-well nwb |
| msd1, msd2 (pfet_01v8_lvt, well selector, upper stage only) | dnw | vlb, vla | vla, vlb | deep n-well dnw |
| Cpa (cap_mim_m3_1) | a | | inp | |
| Cpb (cap_mim_m3_1) | b | | inn | |
| Cs1b (cap_mim_m3_1) | vha | | inn | |
| Cs1a (cap_mim_m3_1) | vhb | | inp | |

Each split half has its own n-well, which a pair of selector PMOS holds at the higher of its pumped node and its output half (nwa at the higher of a and vha). In an upper split stage both p-wells sit in one deep n-well dnw, held at the higher of vla and vlb by a second selector pair. The first split stage has its NMOS on the substrate and no vla or vlb port. The auxiliary PMOS are 8 fingers of 2.5 um and the split n-well selectors one finger of 2.5 um, all at L = 1 um, and the deep n-well selectors 12 fingers of 2.5 um at L = 0.35 um (sizes of "Sizing of the product ladder"; the topology study drew 4 auxiliary fingers and one-finger deep n-well selectors at L = 1 um). Each split half is 3 units of 30 x 30 um cap_mim_m3_1.

## Plain last stage

The last stage has no split capacitor. Both PMOS and both auxiliary PMOS feed out and share one n-well on out, which never falls below gnd. Its deep n-well is held at the higher of vla and vlb, as in an upper split stage.

| device | drain | gate | source | body or well |
|---|---|---|---|---|
| mn1 | a | b | vla | own p-well on vla, in the deep n-well dnw |
| mn2 | b | a | vlb | own p-well on vlb, in the deep n-well dnw |
| msd1, msd2 (well selector) | dnw | vlb, vla | vla, vlb | deep n-well dnw |
| mp1 | a | b | out | n-well on out |
| mp2 | b | a | out | n-well on out |
| mpa1 (auxiliary) | out | out | a | n-well on out |
| mpa2 (auxiliary) | out | out | b | n-well on out |
| Cpa, Cpb | a, b | | inp, inn | |

## Ladder

In a ladder of N stages, stages 1 to N-1 are split stages and stage N is the plain last stage. Each stage's vla is the vha of the stage below, and its vlb the vhb below. mn1 conducts while inn is high (its gate b rides on inn), which is when vha, riding on inn too, is at its crest. This is the aligned reading below.

The selectors replace the static ties of "Design review of the plan", finding R1 (each n-well on its own half, each deep n-well on out). The static ties keep every well junction reverse-biased in the settled ladder, and the selected wells leave at most about 50 mV of forward bias there. From zero charge, though, the halves swing about 0.5 V either side of gnd before anything has charged, so static ties forward-bias the n-well of a half and the p-well under it by about 0.5 V. A selector well follows the higher of its two nodes. In the study this cut the worst start-up forward bias to 185 mV at tt and 196 mV at ff_hot, but left 255 mV at ss_cold, above the 200 mV that the plan allows.

## Equations 9 to 12

Take half a of the first stage, with the drive at +Vin on inp and -Vin on inn at the crests. While inp is low, mn1 clamps a to gnd less V_DN, so Cpa holds V_cp = -Vin + V_DN (equations 3 and 4). When inp swings high, a rises to 2 Vin - V_DN and mp1 passes it to vha less V_DP. At that moment inn is at -Vin, so the loop from inp through Cpa, mp1 and Cs1b to inn gives

+Vin = V_cp + V_DP + V_Cs1b - Vin,

which is equation 9, and with equation 4 it gives V_Cs1b = 3 Vin - (V_DN + V_DP), equation 11. Half b gives the same with the lines exchanged. The paper takes V_Cs1b as the contribution of each intermediate stage and 2 Vin - (V_DN + V_DP) for the plain last stage, which is equation 12, N [3 Vin - (V_DN + V_DP)] - Vin.

Tracing the charge along the chain gives a different open-circuit figure. When inn swings high, vha rises by 2 Vin to 4 Vin - (V_DN + V_DP), and the next stage's mn1 clamps its own node a to that crest. The pumped nodes a (on inp), vha (on inn) and the next a (on inp) each add 2 Vin, so two stages with lossless capacitors and no load reach 6 Vin - 2 (V_DN + V_DP), not the 5 Vin - 2 (V_DN + V_DP) of equation 12. Under load, Cs1b gives up the load charge I_L T in every period, so the crest of vha falls by about I_L T / Cs1b. With three 30 x 30 um units per half (5.45 pF at tt) and the 32.5 uA that the two-stage ladder drives into 50 kOhm at tt (1.627 V), this is 0.48 V by hand, close to the Vin of 0.5 V that separates the two figures. The split halves are therefore pump capacitors in series with the chain, not storage, and their size sets the gain ("Topology study of the split-capacitor and auxiliary-path stages").

## Readings left open by the text

| point | readings | what the text says | choice |
|---|---|---|---|
| the line each split half returns to | the complementary line, or the same line as its pumped node | "Each split capacitor links the complementary input line to its corresponding complementary output node", and equation 9 has -Vin at the far plate of Cs1b while inp is at +Vin | complementary line. The same-line reading contradicts equation 9, so it was not simulated. |
| the half from which each NMOS of the next stage takes its charge | aligned (mn1 from vha, which rides on inn) or crossed (mn1 from vhb) | nothing beyond the gain of equation 11 | aligned. Only this reading gives the gain (study). |
| where each auxiliary PMOS lands | A: source on the output half, gate and drain on the main PMOS gate (b for mp1). B: source on the pumped node (a), gate and drain on the output half | equations 13 and 14 put the output one V_SG,aux above the main gate node (reading A), and the body-diode sentence fits A. The sentence after equation 16 has the device conduct once "V_in" exceeds the output by V_TH (reading B). | B. Reading A costs PCE in every variant and corner of the study. Its source sits on the output half and its drain on the gate node, which is low while mp1 conducts, so it is expected to pass current from the output into that node then (not probed by a run). |
| how many auxiliary PMOS | one pair in every stage, or one pair in the whole ladder | "Two diode-connected PMOS devices are introduced" (Figure 6a, first stage), and the plan gives one per half in every stage | one pair per stage, as in the plan. Both counts were simulated. |
| wells of the split halves | shared, own static or own selected wells | not given | own wells held by selectors (study, well ties) |
