* Supply, reference current, trim pins and the mixer load around the core
.param code=0
vdd vdd 0 {vdd}
iiref vdd iref {iref}
vtrim3 t3 0 {vdd*floor(code/8)}
vtrim2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 t0 0 {vdd*(code-2*floor(code/2))}
rtrim3 t3 trim3 1k
rtrim2 t2 trim2 1k
rtrim1 t1 trim1 1k
rtrim0 t0 trim0 1k
xdut rf_in rf_out trim3 trim2 trim1 trim0 iref vdd 0 rajah_hush
cmixer rf_out 0 300f
