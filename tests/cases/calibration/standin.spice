* Linear op-amp stand-in for the trim calibration

* Drive the trim inputs from the code
.param code=8 vdd=3.3
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}
Vtrim0 trim0 0 {vdd*b0}
Vtrim1 trim1 0 {vdd*b1}
Vtrim2 trim2 0 {vdd*b2}
Vtrim3 trim3 0 {vdd*b3}

* Amplify with one pole and a gm that follows 1/R(code)
*
* The deck sets g0, cload and the weight w0 to w3 that each trim input adds to
* the code. Weights of 1, 2, 4 and 8 give a correct part, and 8, 4, 2 and 1 a
* part with its trim bits reversed.
Vinp inp 0 0
Bgm 0 x i = 16*g0/(8 + (w0*v(trim0) + w1*v(trim1) + w2*v(trim2) + w3*v(trim3))/vdd) * (v(inp) - v(inn))
Cout x 0 {cload}
Rout x 0 10g
Ebuf out 0 x 0 1

* Close the unity-gain loop through the probe
Vprobe inn out dc 0 ac 1
