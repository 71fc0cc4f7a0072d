# Largest couplings in the drawn reference

Written by make coupling from the extracted layout of ancrel_ref (`build/signoff/ancrel_ref/netlists/ancrel_ref.spice`, written by `signoff run signoff/ancrel_ref.toml --only drc,lvs,pex` on commit 73c7108).

Each table lists the largest capacitances from the net to other signal nets in the extracted layout, summed over the extraction's capacitors; the supplies (VSS with the substrate, and VDDH) are given as one total below it.

## xdac_m

| other net | fF |
|---|---|
| xugen_ng | 3.13 |
| idac | 2.91 |
| xugen_vbpc | 1.14 |
| net_88_86_185_605 | 1.09 |
| net_130_54_185_605 | 0.83 |

To the supplies: 725.0 fF.

## idac

| other net | fF |
|---|---|
| xdac_m | 2.91 |
| net_206_8_98_085 | 1.98 |
| net_101_78_217_845 | 1.09 |
| net_104_46_217_845 | 1.09 |
| net_99_1_217_845 | 1.09 |

To the supplies: 80.8 fF.

## fb

| other net | fF |
|---|---|
| out | 2.86 |
| xdac_d1 | 0.83 |
| xdac_d2 | 0.81 |
| xdac_d3 | 0.80 |
| xdac_d0 | 0.78 |

To the supplies: 16.7 fF.
