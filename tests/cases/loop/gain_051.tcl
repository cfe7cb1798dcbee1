# a up gains 0.51 %, just over the least gain of 0.5 %
groups {a {least 0.5 most 4}}
start {a 1}
power 1
iter 1
default {dq 100 energy 40}
figures {
    {a 1.25} {dq 99.49 energy 40}
}
