# Buffer enable pulled the DAC tails at wake-up

## What failed
The wakeup bench at tt (code 1, first run with the real bias and DAC) read a frequency error of 1.2% at READY, over the 1% row. The frequency per cycle dipped by 1.4% just after BUF_EN rose and came back with a time constant of about 30 ns, so it was still 1.1% low at READY, one clock period later.

## Cause
The buffers' tails are 24 unit sinks on the shared VBN and VBNC lines. Switching them on moves their channel charge onto the lines, and every DAC tail follows the line until the bias recovers it. The bias note vco_bias-wake-kick estimated this kick at about 6 mV on VBN.

## Fix
M8 in vco_buffer steers the tail current to VDD while BUF_EN is low. The tail now runs from BIAS_EN on, and BUF_EN only moves it from M8 to the follower, so its cascode stays in saturation and the lines see almost no charge. The buffers draw their 0.6 mA from BIAS_EN instead of from BUF_EN, which the power row at tt already counts.
