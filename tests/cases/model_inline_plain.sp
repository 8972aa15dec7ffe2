model inline case with no logic
.include $ROOT/tests/cases/model_inline_plain.spice
.end
