erdilb_lo against its own tables, one instance for each band code and VTUNE
* measure.model writes the card and the instances into model_settings.inc, and sets step and stop

* SUPPLY
vlogic vddl 0 {vlogic}

* MODEL INSTANCES
.include model_settings.inc

.tran {step} {stop} 0 {step}
.end
