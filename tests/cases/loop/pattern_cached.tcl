# the family move is kept in the first iteration, and repeating it lands
# on the family member measured in the first phase
groups {a {least 0.5 most 4} b {least 0.5 most 4} c {least 0.5 most 4}}
start {a 1 b 1 c 1}
power 1
iter 2
default {dq 105 energy 40}
family {
    input a
    follow {b 1}
    members {{a 1 b 1 c 1} {a 1.5625 b 1.5625 c 1}}
}
figures {
    {a 1 b 1 c 1}           {dq 100 energy 40}
    {a 1.25 b 1.25 c 1}     {dq 96 energy 40}
    {a 1.5625 b 1.5625 c 1} {dq 99.6 energy 40}
}
