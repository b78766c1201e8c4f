* comparator, behavioural
.subckt comparator vdd vss clk inp inn out
Bout out vss v = {vdd}*u(v(inp)-v(inn))
.ends comparator
