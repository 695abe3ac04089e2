* missing include
.include /nonexistent/file.spice
v1 a 0 1
r1 a 0 1k
.control
op
.endc
.end
