Start-up pull-up outside the model bins
=======================================

The weak pull-up of the start-up node in bias_ref was a pfet_01v8 of W/L
0.42/20. Run by hand without ng_nomodcheck, ngspice stopped on a fatal model
check (Pclm negative) for that device, so the model would have been used
outside the range that it was fitted for.

Fix
---

The pull-up is now 0.42/8, which passes the check and leaves RUN 10 to 17 ns
after release over the signoff corners (startup bench). One such device
turned out to be as strong as the pull-down at 1.98 V and -40 C. Two of them
now sit in series (see the note on RUN held half-way).
