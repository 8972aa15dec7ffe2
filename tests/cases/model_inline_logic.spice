* cosimulated logic in an included file, its image never built
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/tests/cases/no_such_image.vvp"]
