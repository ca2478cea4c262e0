xtalk reference deck {{case}}: victim {{victim}} from {{driver_cell}}, aggressor {{aggressor}}

* kit models at the corner, .temp and .param vdd
.include {{header}}

* cells extracted from the kit's layout, as signoff gives them
.include {{netlist}}

vvpwr vpwr 0 {vdd}

* Each PWL source below runs in fractions of vdd and an e source scales it,
* so the alter commands of a sweep carry no supply value.

* victim driver, {{launch}}
{{stimulus}}
{{driver_instance}}

* aggressor near end
vaggressor aggressor_unit 0 pwl({{aggressor_points}})
eaggressor {{aggressor_near}} 0 aggressor_unit 0 {vdd}

* other signal nets held at ground
{{held}}

* receivers, other inputs tied so that they hold their state
{{receivers}}

* Magic RC
{{rc}}

.save {{save}}
.tran {{max_step}} {{stop}} 0 {{max_step}}
.end
