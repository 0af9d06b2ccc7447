`values.csv`, `report.json` and `note.md` were written for the results-table tests and come from no sign-off run. `expected.md` is the table that the first two must give with the run label `the test case files`.
