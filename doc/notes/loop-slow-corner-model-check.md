# Loop benches: the slow corner stopped on a model parameter check

The first ten-cycle runs at ss_125C_1v71 and ff_n40C_1v89 stopped in the prerun with "Fatal error: detected during BSIM4v5.5.0 parameter checking". The 20 um long start-up PMOS in `bias` gives a negative Pclm at those corners. signoff's own start-up file sets `ng_nomodcheck`, but the loop scripts write a `.spiceinit` into their run folder, and that one replaced signoff's. The scripts now write the same settings as signoff (one thread, `ng_nomodcheck`, `norefvalue`, `ngbehavior=hsa`).
