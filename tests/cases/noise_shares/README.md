Hand-written post logs of the noise bench (kept as .txt, which the ignore list does not hide) at tt, ss and ff, in the form that `python -m ophel_sizer.spectrum noise` prints them.
expected.md is the table worked out by hand from them, with the shares rounded to one decimal and the groups other than bench summed unrounded.
