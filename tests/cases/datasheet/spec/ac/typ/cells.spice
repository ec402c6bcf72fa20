* ac at typ
* core, extracted by Magic
