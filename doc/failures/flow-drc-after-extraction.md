# False DRC faults in the logic's final report

The first DRC check of the logic's routed and filled layout reported 225
faults (114 shorts, 57 metal spacing, 54 minimum area), all on met1, where
the detailed router had ended with none.

Cause: the check ran in the flow's final step after extract_parasitics. The
same check on the same layout before the extraction, or read back from
6_final.odb, found no fault.

Fix: the DRC and antenna checks run in the hook ahead of the final report
(PRE_FINAL_REPORT_TCL), before the extraction, and the timing figures are read
in the hook after it.
