# Retimer stop edges lagged on selects 0 and 4

Phases c0 and c8 clocked the retiming flops directly, so they carried eight more clock gates than the other six phases. In the eight-select bench at tt the stop edge of select 0 came 59 ps after the launching c0 edge plus its nominal offset and select 4 came 52 ps after, against 36 to 42 ps for the rest.

Every phase input now drives one 2-fin inverter and one select branch. The inverters on c0 and c8 clock the retiming flops on the falling edges of c8 and c0, which still leaves half a period of margin on both sides, and the other six inverters are dummies.
