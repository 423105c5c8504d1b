# expect: trim_if.channels = 6
[trim_if]
channels = 6
