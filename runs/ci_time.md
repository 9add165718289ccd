# CI time

These times come from one run of `.ci/run` on a fresh clone of commit ef396dd, on this project's build machine with 8 cores (`nproc` = 8), on 2026-12-22. Each part is the wall time between the step banners that `make test` prints, rounded to whole seconds. No run on a 2-core machine has been made yet, so the 2-core column of the budget is not measured.

| part | measured, 8 cores | budget, 8 cores | budget, 2 cores |
|---|---|---|---|
| install | 1 s | 2 min, with layouts and extraction | 4 min, with layouts and extraction |
| layouts and extraction (final and start) | 2 s | see install | see install |
| characterisation, two corners | not built yet | 6 min | 20 min |
| block | not built yet | 4 min | 8 min |
| pytest | 2 s | 2 min | 5 min |
| signoff run, with one fault | 13 s | 6 min | 18 min |
| whole of `make test` | 18 s | 20 min | 55 min |

Only th22_x1 and the halved_spacing fault exist in this run, so every part is far inside its line.
