* Bench clock: 1 MHz, 5 ns edges, from a 1 kOhm source, first rising edge at {clock_start}.
* The deck sets .param clock_start so that the clock runs a few cycles before PD falls.
*
* The tolerances below are what make the sequencer count right under ngspice's own step
* control. With the defaults (trtol=7, chgtol=1e-14) the truncation-error estimate does not
* see the standard cells' internal nodes, whose charge is 1 to 2 fC; steps of about 1 ns then
* step over the gated clock edge, a flop's master, slave and the next flop's D all resolve in
* one step, and the flops race. trtol=1 with chgtol=1e-16 makes the estimate follow those nodes.
* See the design notes, "The sequencer miscounts under default steps".
Vclk clk_drive 0 PULSE(0 {vddd} {clock_start} 5n 5n 495n 1u)
Rclk clk_drive clk 1k
.option trtol=1 chgtol=1e-16
