# Eq. 10 fit of Table III

We fit Eq. 10 of the reference paper, Statistical mechanics based model for negative bias temperature instability induced degradation, as ΔVt(t) = A (1 − exp(−(t/τ)^β)) with lmfit. A, τ and β are free, with A > 0, β in (0, 1] and τ fitted through log10 τ within four decades beyond the times of the series. The fit starts from A at the largest value, τ at the geometric middle of the time span and β at 0.5, so no start uses the answer. The same fit takes any ΔVt or ΔNit series given as a CSV of time and value (`imad fit --series FILE.csv`). A series that is empty, has fewer than 3 points, has negative or unordered times or holds a NaN fails with a FitError.

Each of the seven rows of Table III gives a curve of Eq. 10 with H(0) = 7e11 cm^-2 as amplitude on 60 log-spaced times from 1 s to 1e9 s, and the curve is fitted again. The study fits weigh each residual by 1/value, because the noise we add is multiplicative. The noise-free fit must recover β within 1 % and τ within 2 % of the row, and `imad fit` fails naming every row that misses, after it has written its report. The same curves with 2 % multiplicative Gaussian noise (numpy default_rng, seed 2005, drawn row by row from 50 C upwards) are fitted as a score, not a gate.

This note was written from run 20261219T212323Z (seed 2005, recorded in build/runs/20261219T212323Z/manifest.json). The run also writes build/reports/fit.png, which shows the seven noisy curves and their fits and names the run and seed in its title.

| T (C) | β | fitted β | error | τ (s) | fitted τ (s) | error | result | noisy β error | noisy τ error | noisy τ standard error |
|---|---|---|---|---|---|---|---|---|---|---|
| 50 | 0.247 | 0.24700 | -4.5e-16 | 8e7 | 8e7 | +1.3e-14 | pass | -0.20 % | +2.62 % | 11.8 % |
| 75 | 0.285 | 0.28500 | -2.4e-14 | 4.3e6 | 4.3e6 | +4.2e-13 | pass | +0.23 % | +1.22 % | 4.9 % |
| 100 | 0.295 | 0.29500 | -1.9e-16 | 850000 | 850000 | +4.4e-15 | pass | +0.50 % | -1.67 % | 5.1 % |
| 125 | 0.300 | 0.30000 | +1.6e-13 | 126000 | 126000 | +9.9e-14 | pass | +0.35 % | -4.28 % | 3.6 % |
| 150 | 0.299 | 0.29900 | 0 | 22883 | 22883 | +1.8e-15 | pass | +0.27 % | -1.81 % | 3.8 % |
| 175 | 0.301 | 0.30100 | +1.8e-16 | 6850 | 6850 | -2.4e-15 | pass | +0.33 % | -2.63 % | 3.6 % |
| 200 | 0.310 | 0.31000 | -3.6e-16 | 1045 | 1045 | +4.4e-16 | pass | +0.75 % | -6.09 % | 3.8 % |

The largest error of the noisy fits is −6.09 % (τ at 200 C), and every noisy β lies within 0.75 % of its row.

The rows of Table III above 125 C (150, 175 and 200 C) lie beyond the temperatures at which the kit's device models are used. The kit's hottest corner is 125 C, so those rows extrapolate the device models.

## Exponent of τ against Eox

Eq. 9 gives τ proportional to Eox^(−1/β). We recompute 1/β for the four devices of Fig. 6 and Sec. IV A, and the value rounded to one decimal must equal the paper's predicted exponent. The paper's fitted exponents are reported beside it for comparison and are not pass marks. This table is arithmetic on the β values typed from the paper and checks no code, so the product's own τ is checked as well (below).

| device | figure | β | 1/β | rounded | paper's 1/β | paper's fitted exponent | fitted / predicted |
|---|---|---|---|---|---|---|---|
| SiON 16 Å, poly gate | 3(b) | 0.255 | 3.9216 | 3.9 | 3.9 | 3.8 | 0.969 |
| SiON 17 Å, W gate | 4(b) | 0.25 | 4.0000 | 4.0 | 4 | 4.9 | 1.225 |
| SiO2 33 Å, poly gate | 5(b) | 0.78 | 1.2821 | 1.3 | 1.3 | 1.2 | 0.936 |
| SiON/HfO2, W gate | 9(b) | 0.3 | 3.3333 | 3.3 | 3.3 | 3.8 | 1.140 |

`imad fit` also fits ln τ as a line in ln Eox through the product's own τ of Eq. 9 (nbti.time_constant), over 7 log-spaced fields from 3 to 9 MV/cm, and the slope must equal −1/β of Table III at that temperature within 1e-6 relative. A copy of the function with exponent −β fails at both temperatures in the unit tests. Run 20261220T022908Z gave:

| T (C) | beta | fitted slope | -1/beta | error | result |
|---|---|---|---|---|---|
| 50 | 0.24700 | -4.048583 | -4.048583 | +7.2e-15 | pass |
| 90 | 0.29117 | -3.434476 | -3.434476 | +8.8e-15 | pass |

## Series whose τ lies beyond the data

When τ lies outside the times of a series, only the power-law part of Eq. 10 is seen and A and τ are poorly separated. A noise-free curve with τ = 1e11 s on 1 s to 1e9 s is still fitted back exactly, and its standard errors are tiny because lmfit scales them by the residual. The fit therefore flags a τ outside the series times, and it also flags a standard error of τ that lmfit cannot estimate or that exceeds 50 % of τ. `imad fit --series` prints either flag as a warning. Standard errors that lmfit cannot estimate are printed as none.
