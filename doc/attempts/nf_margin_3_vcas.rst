Noise-figure margin attempt 3: a lower cascode gate
===================================================

Change: VCAS lowered, on top of attempt 1, to give M9 more headroom at node A.

Figure: up to 0.2 dB more NF, because M1 then loses its own headroom under the
cascode.

Not kept.
