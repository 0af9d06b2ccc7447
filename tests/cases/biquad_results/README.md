`values.csv`, `report.json` and `note.md` were written for the results-table tests and come from no sign-off run. `expected.md` is the text that the first two must give with the run label `the test case files`, that is the corner table, the table of the sampled rows and the closing verdict.

The 40 `q_mismatch` samples in `values.csv` run from 0.9012 (sample 17) to 1.0437 (sample 15).
