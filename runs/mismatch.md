# Mismatch runs

Runs of the mismatch bench (benches/mismatch.sh): line, trim lines, combiner and output buffer on transistors, every FinFET of the project's cells with a threshold offset drawn for each of eight fixed seeds (sigma 15 mV over the root of its fin count), codes from the model's calibration at 1.25 GHz with the seed's own edge offsets. The kit's standard cells of the deck stay nominal. Each run went through `signoff sim` with a scratch configuration, with other benches sharing the machine's cores.

| Run | Circuits | Corner | Period error before | Period error after | Duty after | Code margin | CPU time |
|---|---|---|---|---|---|---|---|
| mismatch-1 | as committed at b5226ed (stages with 8- and 9-fin starving devices, trim lines of 1- to 3-fin devices) | tt, ss, ff | 36.1, 30.5, 39.5 ps | none: no seed calibrated | none | none | 581, 638, 654 s |
| mismatch-2 | b5226ed with every fin count and capacitor of delay_stage four times larger, a copy outside the repository | tt | 14.8 ps | none: no seed calibrated | none | none | 446 s |

In mismatch-1 the model's calibration ended without codes for every seed at every corner, because the edge offsets before calibration reach ±21 ps against a trim range of about 17 ps. Split into its parts for seed 1 at tt, the line alone gives ±20 ps, the trim lines ±4.5 ps, and combiner and buffer ±1.4 ps: each stage delay spreads by about ±13 ps around 100 ps. In a first tt run, before the bench found each seed's own lock point, seed 4 did calibrate, and its codes gave 6.8 ps of period error on transistors where the model predicted 0.75 ps, with every offset reversed in sign. The trim step on the line's slow tap edges is 0.67 to 0.9 ps a code against 0.53 to 0.56 ps in the model's trim tables, which the model bench measures with a sharp test input.

mismatch-2 tried the usual remedy of area: a delay stage four times wider at the same current density keeps every delay and halves the threshold spread. The worst period error before calibration fell from 36.1 to 14.8 ps at tt (8.4 to 14.8 ps over the seeds), as expected for half the sigma, but still no seed calibrated. The model's calibration of seed 2, whose period error before calibration is 8.4 ps, ended with cal_fail and codes 31 17 21 5 15 15 9 31, a spread of 26 codes or about 14 ps. The band plan was not rerun with the wider stage, so it was not committed. The trim range of about 17 ps has to hold three sigma of the line's mismatch plus the wrap correction (DR-12), so the remedy needs both a wider stage, or a lighter starving, and a wider trim range.
