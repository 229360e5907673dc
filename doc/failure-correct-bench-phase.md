# Correction logic bench checked codes half a period early

The first run of tests/cases/correct_tb.sv reported 59 failures of 128 checks, all taken just after t(n+3), each showing the code of the sample before. The bench clock started low, so its rising edges fell half a period after the instants t(n) at which the bench placed the decisions and the checks. The clock now starts high, so the rising edges are at whole periods, and all 128 checks pass with the RTL unchanged.
