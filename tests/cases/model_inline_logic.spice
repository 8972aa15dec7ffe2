* logic with an image that is not built
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/tests/cases/no_such_image.vvp"]
