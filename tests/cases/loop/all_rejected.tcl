# the start captures no falling D at the first corner, so no candidate
# of the run can pass
groups {a {least 0.5 most 4}}
start {a 1}
power 1
iter 2
default {dq 100 energy 40}
figures {
    {a 1} {rejected "no capture of a falling D at typ"}
}
