model inline case with the logic typed in
R1 a 0 1k
.MODEL LOGIC_RTL D_COSIM SIMULATION="ivlng"
.end
