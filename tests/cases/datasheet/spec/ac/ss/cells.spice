* ac at ss
* core
