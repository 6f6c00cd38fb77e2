# DTC: range short at the fast corner

With a 14 um driver nfet the experiment deck, which loads the kit's ff models with nominal MIM, gave 248 ps of range. The signoff corner ff_n40C_1v89 also takes the MIM to its low corner (-11 %), and the dtc bench there gave 176 ps, under the 180 ps row. The window of 174 ps above the pedestal did not fit either, so scripts/dtc_inl.py refused to give an INL.

The driver nfet is now 12 um, which stretches every delay step by about 15 % at every corner. Range must be judged at the signoff corners, with the passives at their own corner, and never with plain ff models.
