# trits of a word and of a match-line segment
WIDTH = 16
SEGMENT = 4
SEGMENTS = WIDTH // SEGMENT

# rows 0 to 15 hold the table, R0 and R1 are the replicas, T is one timing segment on the last word line
TABLE_ROWS = 16
R0 = TABLE_ROWS
R1 = TABLE_ROWS + 1
ROWS = TABLE_ROWS + 2
TIMING_ROW = ROWS
WORD_LINES = ROWS + 1
