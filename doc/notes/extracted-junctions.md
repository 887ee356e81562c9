# Junctions of the extracted netlists

Every drawn block (integrator1, integrator2, the comparator) now takes its source and drain junctions by one rule. Magic distributes the diffusion of each node over the node's devices in proportion to their width (`ext2spice -d` in layout/extract.tcl), so that every device line carries its own share of area and perimeter and the shares of a node add up to what Magic measured for it. On a line that Magic merged from parallel fingers (M=n) the share is that of one finger, and layout/lean.tcl multiplies it by n when it makes the line one device of n gates. The capacitances of the netlist do not change with the option: the C lines of integrator1 were the same, value for value, with and without it.

lean.tcl refuses a MOS line that lacks ad, as, pd or ps or has one of them at 0. The kit's sg13_hv_nmos and sg13_hv_pmos subcircuits compute all four from w and ng whenever as is 0 (and ignore ad, pd and ps then), and take them as given otherwise, with no correction for ng. A zero on any line would therefore either drop a share or add the kit's own junctions on top of the node's total.

## What the old netlists did

Magic's default output writes the whole diffusion of a node on one device and 0 on the others, though not on every node: in integrator1 xota_xcore_fa got its 76.1 um^2 on the input pair's merged line, while its mirror xota_xcore_fb got 8.5, 10.2 and 5.7 um^2 on three merged lines, one finger's own strip each. A line alone does not tell which of the two it holds. Two things went wrong with it:

- lean.tcl multiplied the values of a merged line by its fingers, so a node whose total landed on a merged line counted it once a finger;
- the other devices of the node carried as = 0, so the kit added junctions of its own computed from w and ng, and a device with the total on ad but as = 0 lost it.

The comparator avoided both by dropping every extracted junction (`lean.tcl -model-junctions`) and letting the kit compute them, so two blocks followed two rules. That option is gone.

Junctions per node as the kit's subcircuits see them, summed over the node's devices without the bulk terminals, from the lean netlists of `make layout`:

| block | node | old netlist | distributed |
|---|---|---|---|
| integrator1 | xota_xcore_fa | 338.7 um^2, 2234 um | 76.1 um^2, 513 um |
| integrator1 | xota_xcore_fb | 88.6 um^2, 506 um | 76.1 um^2, 513 um |
| integrator1 | xota_xcore_tail | 290.1 um^2, 1913 um | 62.7 um^2, 423 um |
| integrator1 | outp / outn | 31.3 / 65.4 um^2 | 28.4 / 28.4 um^2 |
| integrator2 | xota_xcore_fa / fb | 64.6 / 27.3 um^2 | 26.3 / 23.0 um^2 |
| integrator2 | xota_xcore_tail | 66.2 um^2 | 23.8 um^2 |
| integrator2 | outp / outn | 16.0 / 35.1 um^2 | 14.9 / 14.9 um^2 |
| comparator | xp / xn | 2.21 / 2.21 um^2 (the kit's) | 1.77 / 1.77 um^2 |
| comparator | tail | 2.88 um^2 (the kit's) | 3.35 um^2 |

Magic's default output puts 76.1 um^2 and 513 um on one device of xota_xcore_fa in integrator1, and the distributed shares of that node add up to the same figures, so the option changes where the diffusion is written and not how much there is. The old integrator2 row of fa and fb differs because the two nodes of OTA2's load pair hold different strips of its two-finger devices, which the distributed netlist keeps (26.3 against 23.0 um^2).

Note that the distribution goes by width alone. The NMOS and PMOS diffusion of a node fall in one resistance class of the kit's Magic setup, so on xota_xcore_fa of integrator1 the input pair takes 22.4 um^2 (100 of the node's 340 um of width) and the PMOS devices the rest, whatever each drew itself.

## Runs with the distributed junctions

Every run below is `signoff sim` of one bench at one corner on this branch, with integrator1, integrator2 and the comparator extracted and the bias and clock generator schematics. The "before" column is the CI run of commit 2132734, on the old netlists. The first three runs changed only the junctions. The others were made with integrator2 redrawn as well (DAC units beside its array, the integrator2 layout note), so they show both changes together.

| bench | corner | figure | distributed junctions | before | row |
|---|---|---|---|---|---|
| settling (signoff/integrator1.toml) | slow | integrator1 settling to 0.05 % | 66.3 ns | 64.8 ns | at most 200 ns, goal 70 ns |
| threshold (signoff/comparator.toml) | slow | comparator threshold | +0.029 mV | +0.01 mV | within 5 mV |
| steps | typical | worst integrator1 step; integrator2's | 0.744 mV; 1.53 mV | 0.67 mV; 1.53 mV | at most 1.42 mV |
| settling2 (signoff/integrator2.toml) | slow | integrator2 settling to 0.05 % | 59.7 ns | 61.8 ns | at most 200 ns |
| cmfb | fast | idle cycles from 0 V / from the supply | 6 / 12 | 6 / 12 | at most 12 |
| steps | typical | worst integrator1 step; integrator2's | 0.740 mV; 3.25 mV | 0.67 mV; 1.53 mV | at most 1.42 mV |
| conversion | typical | untrimmed 0.85 V error; model less transistors | -0.092 mV; 0 | +0.092 mV; -0.092 mV | within 0.3 mV; within 1 mV |

Counting the folded nodes once left the CMFB start where it was. At fast the common modes settled 2.9 mV (OTA1) and 1.2 mV (OTA2) below VREF, and the hold switches carried 104 and 213 fC into OTA1's gate and 32 and 43 fC into OTA2's. The second steps row moved integrator2's step error because its DAC ratio changed with the redrawing (a2 +0.77 %), which scales only the residue.
