# Runs

Figures and the runs that made them. Wall time in seconds; result is the verdict's last line.

| what | command | commit | machine cores | wall time | result |
|---|---|---|---|---|---|

The first sign-off run is recorded here when it completes.
