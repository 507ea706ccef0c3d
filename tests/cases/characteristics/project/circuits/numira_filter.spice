.subckt numira_filter vctrl vss
.ends
