# Correction logic bench checked codes half a period early

The first self-checking bench of the correction logic reported 59 failures of 128 checks, all taken just after t(n+3), each showing the code of the sample before. The bench clock started low, so its rising edges fell half a period after the instants t(n) at which the bench placed the decisions and the checks. The clock was made to rise at whole periods, and all 128 checks passed with the RTL unchanged. benches/logic_tb.sv, which took that bench's place, keeps its rising edges at whole periods after reset.
