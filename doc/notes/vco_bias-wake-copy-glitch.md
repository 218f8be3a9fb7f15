# vco_bias: the wake copy glitched VBNC when it turned off

The 16-stack wake copy first shared VBNC with the keeper. Its feed and its stacks turn off at different gate levels, so for a few hundred ps one of them ran alone, and VBNC jumped about 50 mV at ss_cold, code 7. VBNC only recovers through the 25 uA keeper, in about 20 ns. The copy now drives its own node, vbnc_wake, which a transmission gate (pfet_01v8_lvt W=40 and nfet_01v8_lvt W=10) joins to VBNC while WAKE is high, so the copy is isolated before it turns off. What is left is about 10 mV of channel charge from the gate.

In the same runs HOLD, first made from EN and CHARGING, dipped to 0.3 V right after BIAS_EN rose, because EN reached the gate one inverter before CHARGING did. HOLD is now made from EN and DETECT, which is low throughout that edge.
