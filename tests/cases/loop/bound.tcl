# a starts at 3 with its greatest at 3.5: the step lands on the bound and
# the next iteration makes no candidate past it
groups {a {least 0.5 most 3.5}}
start {a 3}
power 1
iter 2
default {dq 100 energy 40}
figures {
    {a 3.5} {dq 90 energy 40}
}
