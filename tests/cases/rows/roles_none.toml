# Neither a LEF nor a role list.
name = "pinch-roles-none"
