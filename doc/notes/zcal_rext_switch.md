# Switch in series with rext

The first zcal_replica reached rext through two transmission gates in series, with the comparator reading the node between them so that their resistance would cancel. At tt the two gates (40 lvt fins of each type apiece) measured 399 ohm together at VDD/2, half the reference, and the node between them sat 3.6 mV off the midpoint because the near gate sees a higher source voltage than the far one. That is a 2% error in the pull-up code against a budget of 1% for the whole replica ratio, and under 10 ohm would have needed some 1,600 fins a gate.

The cell now has a third set of pull-up legs (set R, 14/16 of each group) wired straight to rext and enabled only in step 1, and the comparator reads rext itself. No switch carries the reference current, and sets A and B never see rext.
