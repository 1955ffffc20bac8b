* A rig line that names the project root
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/faintleak_ctrl.vvp"]
