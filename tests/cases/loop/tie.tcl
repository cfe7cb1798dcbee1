# a up and b up give the same metric; the earlier candidate is kept
groups {a {least 0.5 most 4} b {least 0.5 most 4}}
start {a 1 b 1}
power 1
iter 1
default {dq 100 energy 40}
figures {
    {a 1.25 b 1} {dq 90 energy 40}
    {a 1 b 1.25} {dq 90 energy 40}
}
