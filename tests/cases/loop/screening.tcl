# a up has the best metric and a hold past its bound, b up the second best
# and passes, b down the third best and passes; screening keeps b up and
# never measures the rejection set of b down
groups {a {least 0.5 most 4} b {least 0.5 most 4}}
start {a 1 b 1}
power 1
iter 1
default {dq 100 energy 40 hold {typ 300 slow 500} pulse {typ 200 slow 400}}
figures {
    {a 1.25 b 1} {dq 80 energy 40 hold {typ 351 slow 500}}
    {a 1 b 1.25} {dq 85 energy 40}
    {a 1 b 0.8}  {dq 90 energy 40}
}
