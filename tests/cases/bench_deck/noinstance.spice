* noinstance: commands only
.param half = 0.5
.control
echo "x = 1"
.endc
.end
