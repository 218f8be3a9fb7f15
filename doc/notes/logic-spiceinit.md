# Kit cells fail at ss and -40 C without the kit's spinit

A plain ngspice run with `.lib .../combined/sky130.lib.spice ss` and `.temp -40` stopped with a fatal BSIM4 parameter error (Pclm negative) in the pfet_01v8_hvt of the kit's delay cells. The same deck ran under signoff. The difference is the kit's ngspice init file (libs.tech/combined/spinit), which sets ngbehavior=hsa. Development wrappers must copy it to .spiceinit in the run folder.
