* mc sample
* core, extracted by Magic
