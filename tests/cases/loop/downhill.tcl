# every step of a up gains 10 %, so only the iteration count stops the run
groups {a {least 0.5 most 8}}
start {a 1}
power 1
iter 3
default {dq 100 energy 40}
figures {
    {a 1.25}       {dq 90 energy 40}
    {a 1.5625}     {dq 81 energy 40}
    {a 1.953125}   {dq 72.9 energy 40}
    {a 2.44140625} {dq 65.61 energy 40}
}
