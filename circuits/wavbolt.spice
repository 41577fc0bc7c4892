* wavbolt top level
.include rx.spice
.include d2c.spice
.include dac.spice
.include nol.spice
.include drvp.spice
.include drvn.spice
.include core.spice

.subckt wavbolt inp inn en trim0 trim1 trim2 trim3 ibias sw vddpa vsspa vdd vss

* receiver
xrx inp inn irx rxp rxn vdd vss rx
xd2c rxp rxn id2c d vdd vss d2c

* bias and trim, on after nol's enable order
xdac ibias bias_on trim0 trim1 trim2 trim3 iref idac irx id2c vdd vss dac

* non-overlap generator
xnol d en iref idac sp sn bias_on vdd vss nol

* drivers and output stage
xdrvp sp pdrive vdd vss drvp
xdrvn sn ndrive vdd vss drvn
xcore pdrive ndrive sw vddpa vsspa vdd vss core

* Wire estimates between the blocks, which the blocks' own extractions
* leave out. Bias lines and bias_on run between the dac and nol across the
* macro; d, the receiver outputs, sp and sn are short.
cw_rxp rxp vss 3f
cw_rxn rxn vss 3f
cw_d d vss 5f
cw_irx irx vss 10f
cw_id2c id2c vss 10f
cw_iref iref vss 10f
cw_idac idac vss 10f
cw_bias_on bias_on vss 10f
cw_sp sp vss 2f
cw_sn sn vss 2f
cw_pdrive pdrive vss 5f
cw_ndrive ndrive vss 5f
.ends
