# Boost lands half a UI early on the real driver

The first boost_cell was sized against a driver stand-in that switched 25 ps after the toggle. With the real sr_latch and tx_driver in boost_tb, the data crossing comes 60.3 ps after tp at tt, while the push current reached 2.5 mA after 25.3 ps and the pull current after 21.7 ps. The boost therefore led the data by 35 to 39 ps. The boost of the next transition also pulled the last bit of every run toward zero, so the code-31 figures read 25 dB and meant nothing.

We rebuilt the gating from the gates of the main path, so the delay tracks it instead of matching one corner. The push side is one inverter standing for the latch stage to sn, then a copy of the pull-up predriver (NAND2 and NAND2, both on b, and two inverters). The pull side is two inverters standing for the latch path to sp, then a copy of the pull-down predriver (the second NAND2 tied high). The shared front inverters also took the toggle load from 62 fins a cell input to 5 and 3.

The first sizing that was right at tt did not hold at ss. With pull_front0 at 1 fin and pull_drive at 2 fins up a unit, pull was 1.2 ps late at tt but 4.4 ps late at ss (push 0.5 ps at both), because the weak stages of the pull side slow down more than the predriver. We raised the pull_drive pull-up to 3 fins a unit. Pull is now 0.2 ps early at tt, 2.1 ps late at ss and 1.5 ps early at ff, and push stays within 0.5 ps at all three.
