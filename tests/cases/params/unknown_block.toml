# expect: top level: unknown key(s) bandgapp
[bandgapp]
x = 1
