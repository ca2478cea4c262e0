xtalk driver deck {design}: victim {victim} {victim_edge}, aggressor {aggressor}

* kit models and corner
.lib {models} tt
.temp {temperature}
* the tt section's AGAUSS draws are multiplied by zero, and the seed keeps the draws repeatable anyway
.options seed=1

* cells extracted from the kit's layout
{cells}

* supply
vvpwr vpwr 0 {vdd}

* victim driver, {launch}
{stimulus}
{victim_driver}

* receivers, other inputs tied so that they hold their state
{receivers}

* aggressor near end
vagg {aggressor_near} 0 pwl({aggressor_points})

* held nets
{held_sources}

* victim RC
{victim_rc}

* aggressor RC
{aggressor_rc}

* held nets RC
{held_rc}

* coupling
{coupling}

.save {save}
.tran {max_step} {stop} 0 {max_step}
.end
