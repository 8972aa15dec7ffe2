model inline case whose comment names d_cosim
* no d_cosim model here, the comparators are the load
.include $ROOT/tests/cases/model_inline_plain.spice
.end
