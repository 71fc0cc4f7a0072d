# Largest couplings in the drawn reference

Written by make coupling from the extracted layout of ancrel_ref (`build/signoff/ancrel_ref/netlists/ancrel_ref.spice`, written by `signoff run signoff/ancrel_ref.toml --only drc,lvs,pex` on commit 186fb3b).

Each table lists the largest capacitances from the net to other signal nets in the extracted layout, summed over the extraction's capacitors; the supplies (VSS with the substrate, and VDDH) are given as one total below it.

## xdac_m

| other net | fF |
|---|---|
| xugen_ng | 2.10 |
| idac | 1.12 |
| xugen_ngf | 1.00 |
| xugen_vs | 0.99 |
| net_171_38_165_08 | 0.84 |

To the supplies: 791.2 fF.

## idac

| other net | fF |
|---|---|
| xdac_m | 1.12 |
| net_296_68_102_7 | 0.90 |
| net_213_06_165_08 | 0.90 |
| net_88_02_152_56 | 0.90 |
| xdac_x0a | 0.89 |

To the supplies: 46.2 fF.

## fb

| other net | fF |
|---|---|
| out | 2.86 |
| net_320_3_32_44 | 1.29 |
| xdac_d1 | 0.82 |
| xdac_d2 | 0.80 |
| xdac_d3 | 0.79 |

To the supplies: 15.4 fF.
