# Largest couplings in the drawn reference

Written by make coupling from the extracted layout of ancrel_ref (`build/signoff/ancrel_ref/netlists/ancrel_ref.spice`, written by `signoff run signoff/ancrel_ref.toml --only drc,lvs,pex` on commit ed27613).

Each table lists the largest capacitances from the net to other signal nets in the extracted layout, summed over the extraction's capacitors; the supplies (VSS with the substrate, and VDDH) are given as one total below it.

## xdac_m

| other net | fF |
|---|---|
| idac | 1.06 |
| net_213_06_194_8 | 0.91 |
| xugen_ngf | 0.88 |
| net_88_02_177_28 | 0.86 |
| net_171_38_194_8 | 0.75 |

To the supplies: 566.1 fF.

## idac

| other net | fF |
|---|---|
| xugen_ng | 5.12 |
| xdac_d3 | 1.26 |
| net_171_38_160_36 | 1.14 |
| xdac_m | 1.06 |
| net_296_42_177_28 | 0.82 |

To the supplies: 81.7 fF.

## fb

| other net | fF |
|---|---|
| out | 5.76 |
| xdac_d3 | 1.81 |
| net_313_8_32_44 | 1.55 |
| xdac_d1 | 1.44 |
| xdac_d2 | 1.43 |

To the supplies: 19.1 fF.
