# cuvbic

cuvbic audits the npn13G2 VBIC card of the IHP SG13G2 PDK. The shipped card, simulated in ngspice, stands in for silicon. cuvbic measures it, re-extracts the card step by step with the method of "Consistent Large-Signal Modeling of SiGe HBT Devices" (sections II and III), writes a refitted card, plays the refitted card back against the shipped one at bias points that no step used, and reports each parameter that disagrees.

## 1 Set-up

Both commands run from the root of a fresh clone. The first runs the audit with its defaults (kit ihp-sg13g2 at `$PDK_ROOT`, npn13G2 with Nx = 1, corner hbt_typ, 27 C) and writes `build/audit/`. The second passes the tests and is the command that CI calls.

```
cargo run --release -- audit
cargo test --release --locked
```

CI runs `bash .ci/run`, which builds, tests, runs the audit and then `signoff run signoff/cuvbic.toml`.

## 2 Tools the project needs

The following tools must be installed on the machine. `.ci/run` stops with a list of what is missing.

| tool | use |
|------|-----|
| Rust toolchain (cargo) | builds the `cuvbic` binary |
| ngspice 45 with `libngspice.so.0` | every simulation, loaded as a shared library |
| IHP SG13G2 kit under `$PDK_ROOT` | the npn13G2 card, `cornerHBT.lib` and the kit's `.spiceinit` |
| `signoff` | the project's sign-off; its last line is the verdict |
| `patch` | planting the fault patches of `tests/faults/` (installed by `.ci/run` when missing) |

Only the verdict `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`. `signoff/pending` also holds an `unbuilt:` row for each part of the plan that does not exist yet, and no release is cut while it holds a row.

## 3 Operation

`cuvbic audit` runs four stages and prints one progress line for each on stderr.

| stage | what it does |
|-------|--------------|
| card read | reads every parameter of the shipped card back from ngspice and compares it with the kit text evaluated by ngspice |
| measure | runs the cut-off sweeps of step 1 on the shipped card (cached by deck text in `build/cache/`) |
| extract | step 1, oxide terms and junction capacitances |
| playback | both cards on the unseen cutoff set of `tests/cases/` |

The outputs are listed in the following table.

| file | content |
|------|---------|
| `build/audit/npn13G2_refit.lib` | subcircuit `npn13G2_refit`, each parameter with its provenance. The card of the default audit stands in for the shipped card at 27 C only, because it holds TF at its 27 C value while the kit scales TF with temperature. |
| `build/audit/report.md` | card-read findings, step 1 values against the shipped ones, playback figures, findings, carried list |
| `build/audit/findings.csv` | the findings table |
| `build/audit/plots/` | log-log junction lines, the straight-line criterion scan, error histograms |
| `build/audit/measured/` | measured Y parameters (S) and C-V curves (fF) |
| `build/audit/runs/` | one run folder per job, with its rendered deck, `batch.sp`, `job.json` and `.spiceinit` |

Every rendered deck stays in its run folder. `batch.sp` beside it holds the same deck with the job's bias points as a control block, and reruns by hand with `PDK=ihp-sg13g2 ngspice -b batch.sp` in that folder. `cuvbic playback --card FILE` is the signoff bench. It prints `cin_worst_pct`, `cfb_worst_pct` and `cout_worst_pct`.

## 4 Packages

The statement of work names clap, nalgebra and rayon, and all three are used from crates.io. libngspice is loaded at run time with `libloading` rather than linked through a `-sys` crate, so the build needs no ngspice headers or linker set-up and a missing library is a clear run-time error. Each worker process opens its own copy, because libngspice keeps global state. The Levenberg-Marquardt fit is the project's own, on nalgebra, in `src/fit/`. Figures are written with `plotters` (SVG backend only).
