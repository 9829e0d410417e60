# krelog sequencer final report hook

# Leave before the flow saves its images
# The image step stops on a clock-tree load cell with no output net and then
# waits for the GUI, while the metrics are already taken.
exit
