# Pattern bench counted half its bits as unread

The first whole pattern run with trapezoidal integration read 192 bits of 384,
with no error. A bit counted as read when its measured DOUT level was not
negative, since a failed measure keeps the -1 it starts from. Trapezoidal
steps leave a low DOUT a few microvolts below zero, so every 0 was taken for a
failed measure. A bit now counts as read when its level is above -0.5 V.
