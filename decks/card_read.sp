* card_read : shipped npn13G2 model values as ngspice holds them
{{models}}
* More gmin steps, because the default ten leave some cut-off points with no
* operating point once a sweep has moved the solution; the answer is unchanged.
.options gmin=1e-15 gminsteps=20

vc c 0 dc 0
vb b 0 dc 0
vs s 0 dc 0
xdut c b 0 s npn13G2 Nx={{nx}}

* kit text evaluated by ngspice, one node per parameter
.param Nx={{nx}} {{subckt_params}}
{{text_sources}}

.end
