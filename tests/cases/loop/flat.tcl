# no candidate ever gains: the step halves from 1.25 until it is under 1.02
groups {a {least 0.5 most 4} b {least 0.5 most 4}}
start {a 1 b 1}
power 3
iter 12
default {dq 100 energy 40}
figures {}
