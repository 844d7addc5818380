* clock and test inputs from the sensor node, each through 1 kohm with 1 ns edges
* clock rising edges fall at 50 ns + k 100 ns

vclk clksrc 0 pulse(0 {vclk} 50n 1n 1n 49n 100n)
rclk clksrc clk 1k
