# the release recipe of every latch, read as data by irloop::recipe:
# ED3 throughout, X1 latches for 16 loads and X4 latches for 64.
# -candidates holds a run to an hour on two cores (7200 core seconds).
# A TGPL_X1 candidate costs about 50 s and a rejection set about 100 s;
# an iteration of its five groups makes about 14 candidates and two
# rejection sets, 64 s a candidate, which gives 112, rounded to 110.
# CP3L_X1 measured 1.5 times as long at emit (77.5 s against 50.4 s at
# typ), and its six groups make about 16 candidates an iteration, 94 s a
# candidate with its share of the rejection sets, so 75.
# The cells not drawn yet take the count of the X1 of their kind.

TGPL_X1  {-load 16 -metric ED3 -corners {typ slow} -iter 12 -start logical_effort -candidates 110}
CP3L_X1  {-load 16 -metric ED3 -corners {typ slow} -iter 12 -start logical_effort -candidates 75}
CSP3L_X1 {-load 16 -metric ED3 -corners {typ slow} -iter 12 -start logical_effort -candidates 75}
TGPL_X4  {-load 64 -metric ED3 -corners {typ slow} -iter 12 -start logical_effort -candidates 110}
CP3L_X4  {-load 64 -metric ED3 -corners {typ slow} -iter 12 -start logical_effort -candidates 75}
CSP3L_X4 {-load 64 -metric ED3 -corners {typ slow} -iter 12 -start logical_effort -candidates 75}
