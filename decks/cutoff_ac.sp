* cutoff_ac : cut-off two-port Y parameters of {{device}}
{{models}}
{{netlist}}
* More gmin steps, because the default ten leave some cut-off points with no
* operating point once a sweep has moved the solution; the answer is unchanged.
.options gmin=1e-15 gminsteps=20

* port 1 driven (base)
vb1 b1 0 dc 0 ac 1
vc1 c1 0 dc 0
vs1 s1 0 dc 0
x1 c1 b1 0 s1 {{device}}

* port 2 driven (collector)
vb2 b2 0 dc 0
vc2 c2 0 dc 0 ac 1
vs2 s2 0 dc 0
x2 c2 b2 0 s2 {{device}}

.end
