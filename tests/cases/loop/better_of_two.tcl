# a up gains 10 % and b up 5 %; either order of the groups keeps a up
groups {a {least 0.5 most 4} b {least 0.5 most 4}}
start {a 1 b 1}
power 3
iter 1
default {dq 100 energy 40}
figures {
    {a 1.25 b 1} {dq 96.549 energy 40}
    {a 1 b 1.25} {dq 98.305 energy 40}
}
