# Bin widths of the dnl deck in a file

The DNL plot of the datasheet needs the 64 bin widths of every dnl run, and the deck printed only the worst bin.

## What failed

`wrdata dnl_bins.txt bins/lsb-1` in the control section wrote garbage. The vector `bins` is made by `let` in the transient plot and has no scale of its own, so ngspice 45 wrote the plot's time vector in the first column and went on past the 64 entries for as many rows as the time vector has, with values such as 4.7e-310 and -2.9e43 read from beyond the vector. `print bins > file` writes the time column too, with empty cells after row 64.

## Fix

The deck writes the widths with `echo $&bins > dnl_bins.txt`, one line of 64 values in seconds to six significant digits. scripts/datasheet_plots.py forms the DNL as each width over their mean, less one, and fails when its worst bin differs from the run's printed worst_lsb by more than 1e-4 LSB. The run log stays the same: a run at typical without mismatch gave a run.log identical to that of the deck without the line.
