# Long runs

Runs that take longer than CI can give them are make targets outside CI, and their results are recorded here, failures too.

## Two conversions back to back

`make back2back` runs two 128-cycle conversions at tt through `signoff/longruns.toml`, x = +0.8 and then x = -0.8. The host lowers START once DONE has risen and raises it again 2 us later, so the second conversion starts from a power-down of the modulator and the controller's core (review case DR-3). The figure is the worse error of the two codes against the ideal code, judged like conv_typical.

| Commit | Code 1 | Code 2 | Error | CPU |
|---|---|---|---|---|
| not run yet | | | | |

The pair has not been run on the current circuit, because one conversion still costs more than its budget (README, Whole-macro runs).
