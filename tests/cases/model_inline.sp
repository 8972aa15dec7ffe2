model inline case
.include $ROOT/tests/cases/model_inline_logic.spice
V1 a 0 1
.end
