[gain]
ss_hot = "The slow corner's output pole moves in with the load."

[offset]
tt = "The input pair's drains see more load on one side."
ss_hot = "The input pair's drains see more load on one side."

[swing]
tt = "The output stage headroom falls."
