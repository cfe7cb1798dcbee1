# a up has a tenth of the start's metric but captures no rising D at the
# slow corner; a down gains less and passes
groups {a {least 0.5 most 4}}
start {a 1}
power 1
iter 1
default {dq 100 energy 40}
figures {
    {a 1.25} {dq 10 energy 40 reject {slow "no capture of a rising D at slow"}}
    {a 0.8}  {dq 95 energy 40}
}
