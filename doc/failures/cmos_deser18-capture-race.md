# cmos_deser18: word capture raced the shift register at fast

The first deserialiser captured the shift register straight into the output flops on the falling edge of `clk250`. That edge comes one divider delay after a rising edge of `clk2g`, and the divider delay runs from about 340 ps at fast to about 600 ps at slow, so the capture moved across the 500 ps shift period with the corner. At tt it landed clear of the shift, but at fast it fell about 90 ps after a falling edge of `clk2g`, where the shift register was changing, and 25 of 96 bits came out wrong. The deserialiser now detects the falling edge of `clk250` with two flops on the shift clock, registers a load select, and copies the shift register into a word register on the same `clk2g` edge as the shift. The output flops on the falling edge of `clk250` then read a word register that has been still for at least 2.5 ns.
