# vco_clamp: offset under the differential disturbance

The planned clamp put the 0.2 to 0.4 mA offset source inside transmission gates, so that the source current flowed only through the resistor and the gates carried only the disturbance. With the disturbance i pushed against the offset, that gives (I - i)R - 2iR_TG. At I = 0.4 mA and R = 375 ohm (150 mV undisturbed) the resistor term alone is 75 mV, and the gates take more away. The gates were also far weaker than assumed. An LVT transmission gate of W=10 on each side measured 1.5 kohm at a 0.95 V common mode at ss_cold, where neither device has much overdrive from a 1.62 V supply, so the offset would have turned negative. The runs that showed it were build/run_buffer/char_tg.sp at tt and ss_cold.

We moved the source and the sink outside the resistor path. The 0.4 mA now enters at P and leaves at N, so the path carries (I ± i) and the offset is (I ± i) times the whole path, switch included. The path switch and the source switch are nfet_03v3_nvt native devices, which measured 250 to 470 ohm at W=10 over 0.6 to 1.3 V and every corner (build/run_buffer/char_nvt.sp). Because the offset must hold 100 mV with 0.2 mA against it, the undisturbed offset is now 250 to 400 mV instead of the planned 150 mV.
