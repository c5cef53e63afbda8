# The timed-path design: its clock, its nets' RC and the data pattern on din
design = "paths.v"
top = "paths"
clock_port = "clk"
data_port = "din"
flops = 13
limit_pct = 10.0

[sdc]
period_ns = 2.0
clock_transition_ns = 0.1
input_delay_ns = 1.0
input_transition_ns = 0.1

[parasitics]
wire_ff_per_pin = 4.0
res_ohm_per_sink = 1000.0

# din for each rising clock edge from the first; the shortest pattern that moves every launching Q both ways
# after a known state, h's included
[pattern]
data = [0, 1, 0, 0, 1, 0, 1, 0, 0]
