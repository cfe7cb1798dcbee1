# the release recipe of every latch, read as data by irloop::recipe:
# ED3 throughout, X1 latches for 16 loads and X4 latches for 64

TGPL_X1  {-load 16 -metric ED3 -corners {typ slow} -iter 12 -start logical_effort}
CP3L_X1  {-load 16 -metric ED3 -corners {typ slow} -iter 12 -start logical_effort}
CSP3L_X1 {-load 16 -metric ED3 -corners {typ slow} -iter 12 -start logical_effort}
TGPL_X4  {-load 64 -metric ED3 -corners {typ slow} -iter 12 -start logical_effort}
CP3L_X4  {-load 64 -metric ED3 -corners {typ slow} -iter 12 -start logical_effort}
CSP3L_X4 {-load 64 -metric ED3 -corners {typ slow} -iter 12 -start logical_effort}
